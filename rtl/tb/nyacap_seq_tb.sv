// nyacap_seq_tb: self-checking bench of the sequencer nyacap_seq around the real-number model.
// nyacap_seq (the RTL, or the synthesised gate netlist with the kit's Verilog cell models; rtl/tb/seq.sh
// compiles both) drives the phases of nyacap_model (model/nyacap_model.sv) on an 8 MHz CLK.
//
// Checks, each failure printed as 'FAIL t=... slot=... what':
//  1. Every slot of every sample, at mid-slot (CLK falling edge), against architecture sections 2 and 4:
//     slot 0 AZ (AZ_N low), slots 1-3 P1, slot 4 decision (STB rises), slots 5-7 P2, STB high in 4-7,
//     RUN high; in reset (RST_N low, and until RUN rises) every output 0. The expected slot comes from
//     the bench's own count of CLK rising edges since RST_N's release, not from the design.
//  2. Reset (R11): asserted at once by RST_N low (all outputs 0 within 1 ns, checked 1 ns after the fall),
//     released on a CLK edge through the two-flop synchroniser: RUN rises, and the first AZ slot begins,
//     on the 2nd CLK rising edge after RST_N rises; checked for a release 9 ns before an edge, one 5 ns
//     after an edge, and one mid-slot after a 20 ns pulse with no edge inside.
//  3. Outputs change only within 5 ns after a CLK rising edge or after RST_N falls (no decode glitch).
//  4. The bitstream BS changes only when STB rises (decision) or in reset, and is 0 while RUN is low.
//  5. The bitstream mean at a static input of +2 g and of -2 g: the mean of y = 2 BS - 1 over samples
//     41-400 after release (R9's window; plain mean) against G (C+ - C-)/(C+ + C-), with the model's
//     own x/d0 over the same samples, C+ + C- = 2 C0/(1 - (x/d0)^2), G = (2A/d - 1)(C+ + C-)/(C+ + C- + 2 Cg)
//     (architecture section 2; A = 1.4 V, d = 92 mV, C0 = 320 fF, Cg = 50 fF for code 5, the values of
//     tests/cases/model_params_nominal.txt). Tolerance 0.01 of loop full scale: a second-order 1-bit loop's
//     plain mean over 360 samples is off by its state change at the ends, |dx1| < ~3 feedback steps,
//     3/360 = 0.008; G x/d0 is 0.358 at 2 g, so a factor of 2 or a sign is 30 times the tolerance.
// Summary lines: 'seq_failures N', 'seq_bench_end' (the last line; rtl/tb/seq.sh requires it).
`timescale 1ns / 1ps
module nyacap_seq_tb;
    localparam real TCLK = 125.0;            // 8 MHz slot clock
    localparam real A_EXC = 1.4;             // A = VRP - VRN (section 2)
    localparam real D_FB = 0.092;            // d = VRP - VFP = VFN - VRN
    localparam real C0 = 320e-15;            // sensor rest capacitance
    localparam real CG = 50e-15;             // gain array, code 5 of 10 fF
    localparam real TOL_MEAN = 0.01;         // of loop full scale (see 5. above)
    localparam int  N_SAMPLES = 400;         // samples after release per static run
    localparam int  FIRST_SCORED = 41;       // first scored sample (1-based)

    logic CLK, RST_N;
    real  accel_g;
    wire  AZ_N, P1, STB, P2, RUN;
    wire  BS;
    real  xd0;

    nyacap_seq dut (.CLK(CLK), .RST_N(RST_N), .AZ_N(AZ_N), .P1(P1), .STB(STB), .P2(P2), .RUN(RUN));
    nyacap_model model (.AZ_N(AZ_N), .P1(P1), .STB(STB), .P2(P2), .RUN(RUN), .accel_g(accel_g),
                        .BS(BS), .xd0(xd0));

    integer failures = 0;
    integer edges = 0;          // CLK rising edges since RST_N's last release (0 while RST_N is low)
    real    t_edge = -1.0e9;    // last CLK rising edge
    real    t_rst_fall = -1.0e9;
    real    t_stb_rise = -1.0e9;
    integer slots_checked = 0;

    task automatic fail(input string what);
        int slot;
        slot = (edges >= 2) ? (edges - 2) % 8 : -1;
        failures++;
        $display("FAIL t=%0.3f ns slot=%0d sample=%0d %s", $realtime, slot, (edges >= 2) ? (edges - 2) / 8 : -1, what);
    endtask

    initial begin
        CLK = 1'b0;
        forever #(TCLK / 2) CLK = ~CLK;      // rising edges at 62.5 ns + k 125 ns
    end

    always @(posedge CLK) begin
        t_edge = $realtime;
        if (RST_N === 1'b1) edges = edges + 1;
    end
    always @(negedge RST_N) begin
        t_rst_fall = $realtime;
        edges = 0;
    end
    always @(posedge STB) t_stb_rise = $realtime;

    // 1. Every slot at mid-slot: expected phases from the edge count alone.
    always @(negedge CLK) begin : slot_check
        logic [4:0] got, want;
        int s;
        got = {AZ_N, P1, STB, P2, RUN};
        if (RST_N !== 1'b1 || edges < 2) want = 5'b00000;
        else begin
            s = (edges - 2) % 8;
            want = {s != 0, s >= 1 && s <= 3, s >= 4, s >= 5, 1'b1};
        end
        slots_checked++;
        if (got !== want)
            fail($sformatf("AZ_N P1 STB P2 RUN = %b, expected %b (RST_N=%b, %0d edges since release)",
                           got, want, RST_N, edges));
        if (RUN !== 1'b1 && BS !== 1'b0) fail($sformatf("BS = %b while RUN is low", BS));
    end

    // 2. At once on RST_N low: every output 0 within 1 ns.
    always @(negedge RST_N) begin
        #1.0;
        if ({AZ_N, P1, STB, P2, RUN} !== 5'b00000)
            fail($sformatf("1 ns after RST_N fell: AZ_N P1 STB P2 RUN = %b, expected 00000", {AZ_N, P1, STB, P2, RUN}));
    end
    // 2. RUN rises on the 2nd edge after release, and the first AZ slot (AZ_N low, RUN high) with it.
    always @(posedge RUN) begin
        if (edges != 2) fail($sformatf("RUN rose on edge %0d after RST_N's release, expected 2", edges));
        else $display("INFO t=%0.3f ns RUN rose on edge 2 after release; first AZ slot begins", $realtime);
    end

    // 3. Outputs change only just after a CLK edge or RST_N's fall.
    always @(AZ_N or P1 or STB or P2 or RUN) begin
        if ($realtime > 0.0 && $realtime - t_edge > 5.0 && $realtime - t_rst_fall > 5.0)
            fail($sformatf("output changed %0.3f ns after the last CLK edge: AZ_N P1 STB P2 RUN = %b",
                           $realtime - t_edge, {AZ_N, P1, STB, P2, RUN}));
    end
    // 4. BS changes only on a decision (STB rises) or in reset.
    always @(BS) begin
        if ($realtime > 0.0 && $realtime - t_stb_rise > 5.0 && RUN === 1'b1)
            fail($sformatf("BS changed to %b away from a decision", BS));
    end

    // 5. Bitstream mean over samples FIRST_SCORED..N_SAMPLES after release: BS and x/d0 read in slot 5
    // (after the decision of slot 4), sample k counted from the release's first AZ slot.
    task automatic static_run(input real g, input string name);
        real sum_y, sum_r, mean_y, mean_r, csum, gain, want;
        int k, n;
        sum_y = 0.0; sum_r = 0.0; n = 0;
        for (k = 1; k <= N_SAMPLES; k++) begin
            // wait for mid-slot 5 of sample k-1 (0-based)
            wait (RST_N === 1'b1 && edges == 2 + 8 * (k - 1) + 5);
            @(negedge CLK);
            if (k >= FIRST_SCORED) begin
                if (BS !== 1'b0 && BS !== 1'b1) fail($sformatf("BS = %b at sample %0d", BS, k));
                sum_y += (BS === 1'b1) ? 1.0 : -1.0;
                sum_r += xd0;
                n++;
            end
        end
        mean_y = sum_y / n;
        mean_r = sum_r / n;
        csum = 2.0 * C0 / (1.0 - mean_r * mean_r);
        gain = (2.0 * A_EXC / D_FB - 1.0) * csum / (csum + 2.0 * CG);
        want = gain * mean_r;
        $display("seq_mean_%s accel_g=%0.2f samples=%0d mean_y=%0.5f xd0=%0.6f G=%0.4f expected=%0.5f error=%0.5f",
                 name, g, n, mean_y, mean_r, gain, want, mean_y - want);
        if (!(mean_y - want <= TOL_MEAN && want - mean_y <= TOL_MEAN))
            fail($sformatf("bitstream mean %0.5f at %0.2f g, expected %0.5f +- %0.3f", mean_y, g, want, TOL_MEAN));
    endtask

    // next rising CLK edge after now
    function automatic real next_edge();
        return TCLK / 2 + ($floor(($realtime - TCLK / 2) / TCLK) + 1.0) * TCLK;
    endfunction

    initial begin
        RST_N = 1'b0;                                  // reset from the first instant
        accel_g = 2.0;
        #(4 * TCLK + TCLK / 2 - 9.0) RST_N = 1'b1;     // released 9 ns before the 5th edge (as the benches)
        static_run(2.0, "p2g");
        // asserted asynchronously mid-sample: slot 6, 30 ns after its edge
        wait (edges == 2 + 8 * N_SAMPLES + 6);
        #30.0 RST_N = 1'b0;
        accel_g = -2.0;                                // the model's mass moves on from where it was
        #(next_edge() + 2 * TCLK + 5.0 - $realtime);   // released 5 ns after the third edge in reset
        RST_N = 1'b1;
        static_run(-2.0, "m2g");
        // a 20 ns reset pulse with no CLK edge inside, in slot 2, released mid-slot
        wait (edges == 2 + 8 * N_SAMPLES + 2);
        #40.0 RST_N = 1'b0;
        #20.0 RST_N = 1'b1;
        repeat (3 * 8 + 2) @(posedge CLK);
        #(TCLK / 2);
        if (slots_checked < 2 * 8 * N_SAMPLES) fail($sformatf("only %0d slots checked", slots_checked));
        $display("seq_slots_checked %0d", slots_checked);
        $display("seq_failures %0d", failures);
        $display("seq_bench_end");
        $finish;
    end
endmodule
