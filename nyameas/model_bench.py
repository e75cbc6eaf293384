"""The model command bench (signoff/nyacap.toml, bench 'model'; architecture sections 7 and 9).

At the corner signoff sets (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP, in SIGNOFF_DIR):
  1. the block decks of nyameas.model_params set the model's parameters; each is printed as p_NAME = value
     (in the units of the name) together with the raw block figures (b_NAME), and written to model_params.txt;
  2. the real-number model (model/nyacap_model.sv) runs in Icarus: a 4 g peak tone of 9 cycles in 65,536
     samples (9/65536 MHz = 137.33 Hz), after SKIP start-up samples, noise on, once for each of the fixed
     noise seeds 1-4 (a record's SNDR moves by +-0.3 dB with its seed, architecture section 6, R23);
  3. nyameas.spectrum: Hann window, 6 kHz band; prints each record's sndr_db_seedN and thd_dbc_seedN, their
     mean SNDR, and as the bench's figures sndr_db, the lowest of the four, and thd_dbc, the highest.
Exits non-zero on any failure. Run times of the block decks and of Icarus are printed as t_blocks_s, t_model_s.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from nyameas.model_params import BlockRunError, block_params
from nyameas.model_run import ModelRunError, run_model, write_params
from nyameas.spectrum import SpectrumError, analyze, bitstream_y, worst_of_records

FS = 1e6                 # sample rate, Hz
N = 65536                # samples scored
CYCLES = 9               # tone cycles in the record: coherent
TONE_G = 4.0             # peak, g
SKIP = 4096              # start-up samples (4 ms: the loop from reset and the sensor's 3.8 kHz transient)
BAND = 6e3               # Hz
SEEDS = (1, 2, 3, 4)     # fixed noise seeds; the figures are the worst of their records

# units for printing the parameters
SCALE = {"c0": ("ff", 1e15), "cpad": ("ff", 1e15), "cg_unit": ("ff", 1e15), "c_x": ("ff", 1e15),
         "cf1": ("ff", 1e15), "cs2": ("ff", 1e15), "cf2": ("ff", 1e15), "q_int1": ("ac", 1e18), "v_y": ("uv", 1e6), "vos": ("mv", 1e3), "d0": ("um", 1e6),
         "sens": ("ff_per_g", 1e15), "k1": ("v_per_pc", 1e-12)}


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("model_bench: no SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        t0 = time.monotonic()
        figures = {}
        params = block_params(os.environ, os.path.join(workdir, "blocks"), figures=figures)
        t_blocks = time.monotonic() - t0
        write_params(params, os.path.join(workdir, "model_params.txt"),
                     f"model parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}, from the block decks")
        for name, value in params.items():
            if name in SCALE:
                unit, k = SCALE[name]
                print(f"p_{name}_{unit} = {value * k:.6g}")
            else:
                print(f"p_{name} = {value:.6g}")
        for name, value in figures.items():
            print(f"b_{name} = {value:.6g}")
        t1 = time.monotonic()

        def record(seed):
            bits, _ = run_model(params, os.path.join(workdir, f"model_tone_seed{seed}.txt"), tone_g=TONE_G,
                                tone_hz=CYCLES * FS / N, samples=N, skip=SKIP, noise=True, seed=seed,
                                workdir=os.path.join(workdir, f"model_seed{seed}"))
            return analyze(bitstream_y(bits), FS, BAND, CYCLES)

        with ThreadPoolExecutor(max_workers=2) as pool:      # two Icarus runs at a time
            records = list(pool.map(record, SEEDS))
        t_model = time.monotonic() - t1
        result = worst_of_records(records)
    except (BlockRunError, ModelRunError, SpectrumError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print("note: the model's noise is an estimate from .noise at fixed switch states (ngspice has no periodic "
          "noise analysis), OTA1's weighted by the autozero's double sampling, plus kT/C of the electrode switches "
          "and of Cs2")
    print(f"# tone {TONE_G} g peak, {CYCLES} cycles in {N} samples ({CYCLES * FS / N:.2f} Hz) after {SKIP}; "
          f"Hann window, band bins 0..{records[0]['kb']} (6 kHz), signal bin {records[0]['f0']}; "
          f"noise seeds {', '.join(str(s) for s in SEEDS)}; sndr_db is the lowest record, thd_dbc the highest")
    print(f"t_blocks_s = {t_blocks:.1f}")
    print(f"t_model_s = {t_model:.1f}")
    for seed, r in zip(SEEDS, records):
        print(f"sndr_db_seed{seed} = {r['sndr_db']:.2f}")
        print(f"thd_dbc_seed{seed} = {r['thd_dbc']:.2f}")
    print(f"sndr_mean_db = {result['sndr_mean_db']:.2f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"thd_dbc = {result['thd_dbc']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
