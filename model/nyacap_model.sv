// nyacap_model: real-number model of the Nyacap loop (architecture sections 1, 2 and 9).
//
// One sample a step: each phase edge from nyacap_seq applies that phase's charge equations.
//   AZ_N falls (slot 0)   autozero: electrodes return, XP and XN reset, Cf1 holds x1 (leak from A0)
//   P1 rises  (slot 1)    feedforward: Q_FF = A (C+ - C-) into XP, int1 -> s, Cd2 adds a_d k2 s to y
//   STB rises (slot 4)    decision: v = (y > vos); BS = v
//   P2 rises  (slot 5)    feedback: Q_FB = -d (C+ + Cg) (v = 1) or +d (C- + Cg) (v = 0); Cs2 -> x2
// The sense capacitors are the input in P1 and the DAC in P2, with the mass where the mechanics put it:
// this is not an ideal modulator with a gain in front. Units: charges in C, x1 and y in volts
// (differential outputs of int1 and int2), x in metres.
//
// Parameters: read at time 0 from +params=FILE ("name value" a line, '#' comments); an unknown or
// missing name is fatal. +noise=0|1 (default 1), +seed=N (default 1). +x1_0=V, +x2_0=V (default 0, the
// circuit's reset): the integrators' state when RUN rises, for records from other start states (the
// -2 dBFS SQNR budget is a median over start states, architecture section 6).
`timescale 1ns/1ps
module nyacap_model (
    input  logic AZ_N, P1, STB, P2, RUN,  // phases from nyacap_seq; all 0 in reset
    input  real  accel_g,                 // acceleration on the sensor, in g
    output logic BS,                      // bitstream: the decision, set when STB rises, held
    output real  xd0                      // the sensor's x/d0 = (C+ - C-)/(C+ + C-)
);
    localparam real G0   = 9.80665;        // standard gravity, m/s^2
    localparam real KB   = 1.380649e-23;   // Boltzmann, J/K

    // ---- parameters (names as in the params file) ----
    localparam int NP = 33;
    string pname [NP] = '{
        "c0", "d0", "mass", "sens", "q_mech", "cpad",           // sensor (benches/nyacap_sensor.va)
        "vrp", "vrn", "vfp", "vfn", "vcm", "v_xp_reset",        // references, reset level of XP
        "cg_unit", "code",                                      // gain array (section 2)
        "c_x", "cf1", "k1", "a0",                               // int1: C_X, Cf1, charge gain, DC gain
        "tau1_ns", "tau2_ns", "t_phase_ns",                     // int1 settling (int1_step)
        "swing1", "swing2",                                     // OTA output swing limits, differential
        "a_d", "a_s", "k2", "cs2", "cf2", "a02",                // int2 (sign_check), its caps and gain
        "vos",                                                  // comparator offset at its input (y)
        "temp_k", "q_int1", "v_y"                               // noise: T, OTA1's charge a sample, OTA2 at y
    };
    real pval [NP];
    bit  pset [NP];

    real c0, d0, mass, sens, q_mech, cpad, vrp, vrn, vfp, vfn, vcm, v_xp_reset, cg_unit, code;
    real c_x, cf1, k1, a0, tau1_ns, tau2_ns, t_phase_ns, swing1, swing2;
    real a_d, a_s, k2, cs2, cf2, a02, vos, temp_k, q_int1, v_y;

    // derived
    real kspring, bdamp, cg, eps1, eps2, leak1, leak2, q_el_rms, v_cs2_rms;
    integer noise_on, seed;
    real x1_0, x2_0;          // start state of int1 (V) and of int2's Cs2 part (V) at the release of RUN

    // ---- state ----
    real x, xv;               // mass position (m) and velocity (m/s)
    real vsp, vsn, vxp;       // electrode and mass (XP) voltages now, for the force
    real t_last;              // time of the last mechanical update, s
    real x1;                  // int1 output V(O1P) - V(O1N)
    real s_true, s_seen;      // x1 after P1, and its part settled at the end of P1
    real x2c;                 // int2's Cs2-integrated part: y = x2c + a_d k2 x1 (section 1)
    real y;                   // comparator input V(O2P) - V(O2N)
    logic v;                  // decision

    // ---------------- sensor (section 2; benches/nyacap_sensor.va) ----------------
    function automatic real xr_of(input real xm);   // x/d0 with the over-range stops at +-0.9 d0
        real r;
        r = xm / d0;
        if (r > 0.9) r = 0.9;
        if (r < -0.9) r = -0.9;
        return r;
    endfunction
    function automatic real cplus(input real xm);  return c0 / (1.0 - xr_of(xm)); endfunction
    function automatic real cminus(input real xm); return c0 / (1.0 + xr_of(xm)); endfunction
    // F_es = 1/2 V(sp,sm)^2 dC+/dx + 1/2 V(sn,sm)^2 dC-/dx, the actual electrode voltages
    function automatic real fes(input real xm);
        real r, vp, vn;
        r  = xr_of(xm);
        vp = vsp - vxp;
        vn = vsn - vxp;
        return 0.5 * vp * vp * c0 / (d0 * (1.0 - r) * (1.0 - r))
             - 0.5 * vn * vn * c0 / (d0 * (1.0 + r) * (1.0 + r));
    endfunction

    // m x'' + b x' + k x = m a g0 + F_es, integrated across the time since the last edge with the
    // voltages of that interval (semi-implicit Euler in steps of at most 25 ns; omega_n dt < 1e-3).
    task automatic advance_mech();
        real dt, h, t;
        int n;
        t  = $realtime * 1e-9;            // the bench's timescale is 1 ns
        dt = t - t_last;
        if (dt > 0.0) begin
            n = $rtoi(dt / 25e-9) + 1;
            h = dt / n;
            repeat (n) begin
                xv = xv + h * ((mass * accel_g * G0 + fes(x) - kspring * x - bdamp * xv) / mass);
                x  = x + h * xv;
            end
        end
        t_last = t;
        xd0 = (cplus(x) - cminus(x)) / (cplus(x) + cminus(x));
    endtask

    // Static equilibrium at the reset voltages: k x = m a g0 + F_es(x) (fixed point; the electrostatic
    // stiffness is < 1 % of k near the rest position).
    task automatic equilibrium();
        repeat (200) x = (mass * accel_g * G0 + fes(x)) / kspring;
        xv = 0.0;
        xd0 = (cplus(x) - cminus(x)) / (cplus(x) + cminus(x));
    endtask

    // ---------------- helpers ----------------
    function automatic real gauss();   // unit normal from the seeded generator
        if (noise_on == 0) return 0.0;
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction
    function automatic real clip(input real a, input real lim);
        return (a > lim) ? lim : ((a < -lim) ? -lim : a);
    endfunction
    // int2's output y = x2c + a_d k2 x1 is bounded by OTA2's swing: charge beyond it is lost from Cf2
    task automatic clip_y();
        y = x2c + a_d * k2 * x1;
        if (y > swing2) x2c = x2c - (y - swing2);
        if (y < -swing2) x2c = x2c - (y + swing2);
        y = x2c + a_d * k2 * x1;
    endtask

    // ---------------- parameters ----------------
    task automatic read_params();
        string fname, line, name;
        integer fd, r, i, found;
        real val;
        if (!$value$plusargs("params=%s", fname)) $fatal(1, "nyacap_model: no +params=FILE");
        if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("x1_0=%f", x1_0)) x1_0 = 0.0;
        if (!$value$plusargs("x2_0=%f", x2_0)) x2_0 = 0.0;
        fd = $fopen(fname, "r");
        if (fd == 0) $fatal(1, "nyacap_model: cannot open %s", fname);
        foreach (pset[i]) pset[i] = 0;
        while (!$feof(fd)) begin
            line = "";
            r = $fgets(line, fd);
            if (r == 0) continue;
            name = "";
            r = $sscanf(line, "%s %f", name, val);
            if (r <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
            if (r != 2) $fatal(1, "nyacap_model: %s: unparsed line '%s'", fname, line);
            found = 0;
            for (i = 0; i < NP; i++)
                if (pname[i] == name) begin pval[i] = val; pset[i] = 1; found = 1; end
            if (!found) $fatal(1, "nyacap_model: %s: unknown parameter '%s'", fname, name);
        end
        $fclose(fd);
        for (i = 0; i < NP; i++)
            if (!pset[i]) $fatal(1, "nyacap_model: %s: missing parameter '%s'", fname, pname[i]);
        c0 = pval[0];  d0 = pval[1];  mass = pval[2];  sens = pval[3];  q_mech = pval[4];  cpad = pval[5];
        vrp = pval[6]; vrn = pval[7]; vfp = pval[8];   vfn = pval[9];   vcm = pval[10];   v_xp_reset = pval[11];
        cg_unit = pval[12]; code = pval[13];
        c_x = pval[14]; cf1 = pval[15]; k1 = pval[16]; a0 = pval[17];
        tau1_ns = pval[18]; tau2_ns = pval[19]; t_phase_ns = pval[20];
        swing1 = pval[21]; swing2 = pval[22];
        a_d = pval[23]; a_s = pval[24]; k2 = pval[25]; cs2 = pval[26]; cf2 = pval[27]; a02 = pval[28];
        vos = pval[29];
        temp_k = pval[30]; q_int1 = pval[31]; v_y = pval[32];
    endtask

    // ---------------- the loop ----------------
    initial begin
        read_params();
        // spring from the sensitivity: C+ - C- ~ 2 C0 x/d0, so k = 2 C0 m g0 / (d0 sens); b = m omega_n / Q
        kspring = 2.0 * c0 * mass * G0 / (d0 * sens);
        bdamp   = mass * $sqrt(kspring / mass) / q_mech;
        cg      = code * cg_unit;                               // Cg = code x unit (section 2)
        // incomplete settling: the part of a step still missing at the end of a phase (section 9)
        eps1    = $exp(-t_phase_ns / tau1_ns);
        eps2    = $exp(-t_phase_ns / tau2_ns);
        // autozero leak: each AZ discards C_X x1 / A0 of Cf1's charge (R8)
        leak1   = c_x / (cf1 * a0);
        // int2's leak from OTA2's gain, (Cf2 + Cs2 + Cd2)/(Cf2 A02) a sample (first order)
        leak2   = (cf2 + cs2 + a_d * cs2) / (cf2 * a02);
        // kT/C of the electrode edges: every plate on XP is sampled by its reference switch at the end
        // of P2 (the sense capacitors and both gain arrays), as a charge on XP
        q_el_rms  = $sqrt(KB * temp_k * (2.0 * c0 + 2.0 * 7.0 * cg_unit));
        // kT/C of Cs2's bottom-plate sampling, differential (both halves): at int2's input, in volts of x1
        v_cs2_rms = $sqrt(2.0 * KB * temp_k / cs2);
        // reset (RUN low): integrators held at zero, BS 0, electrodes as in AZ (SP at VRN, SN at VRP),
        // XP at its reset level; the mass starts at its mechanical equilibrium there
        x1 = 0.0; x2c = 0.0; y = 0.0; s_true = 0.0; s_seen = 0.0; v = 1'b0; BS = 1'b0;
        vsp = vrn; vsn = vrp; vxp = v_xp_reset;
        x = 0.0; xv = 0.0; t_last = 0.0;
        equilibrium();
    end

    // RUN: reset held (x1 = x2 = 0, BS = 0) while low; at its release XP is at VCM and the integrators
    // start from x1_0, x2_0 (0 unless asked: the circuit's reset)
    always @(RUN) begin
        advance_mech();
        if (!RUN) begin
            x1 = 0.0; x2c = 0.0; y = 0.0; v = 1'b0; BS = 1'b0;
            vsp = vrn; vsn = vrp; vxp = v_xp_reset;
        end else begin
            vxp = vcm;
            x1 = x1_0; x2c = x2_0;
        end
    end

    // AZ (slot 0, section 2): the electrodes return (SP to VRN, SN to VRP; the arrays to VRP / VRN),
    // their charge goes to OTA1 in unity gain and is not integrated. Cf1 floats and holds x1 less the leak.
    always @(negedge AZ_N) if (RUN) begin
        advance_mech();
        vsp = vrn; vsn = vrp; vxp = vcm;
        x1 = x1 - leak1 * x1;
        x2c = x2c - leak2 * x2c;
        clip_y();
    end

    // P1 (slots 1-3): SP VRN -> VRP, SN VRP -> VRN: Q_FF = A (C+ - C-), A = VRP - VRN (section 2).
    // s[k] = x1[k-1] + Q_FF (section 1), here in volts through int1's charge gain k1 (1/Cf1). OTA1's noise
    // is one charge a sample, added at the end of P2 (below): the autozero's sample and the P2 sample it is
    // subtracted from are correlated, so they are not two independent draws.
    // Cs2 samples x1 at the end of P1, and y is read at the decision: both see the step less its
    // unsettled part eps1; the rest still arrives in Cf1 before P2 (charge is conserved).
    always @(posedge P1) if (RUN) begin : p1_phase
        real q_ff, dq;
        advance_mech();
        q_ff = (vrp - vrn) * (cplus(x) - cminus(x));
        vsp = vrp; vsn = vrn;
        dq = k1 * q_ff;
        s_true = clip(x1 + dq, swing1);
        s_seen = clip(x1 + (1.0 - eps1) * dq, swing1);
        x1 = s_true;
        // y[k] = x2[k-1] + 2 s[k]: Cd2's direct path, coefficient a_d k2 from the sign check
        y = x2c + a_d * k2 * s_seen + v_y * gauss();
    end

    // Decision (slot 4): the StrongARM compares y with its offset
    always @(posedge STB) if (RUN) begin
        advance_mech();
        v = (y > vos);
        BS = v;
    end

    // P2 (slots 5-7): feedback with the same sense capacitors (section 2)
    //   v = 1: SP and GP VRP -> VFP: Q_FB = -d (C+ + Cg), d = VRP - VFP
    //   v = 0: SN and GN VRN -> VFN: Q_FB = +d (C- + Cg), d = VFN - VRN
    // x1[k] = s[k] + Q_FB, less the part not settled at the end of P2 (the AZ that follows discards it
    // with XP's charge); OTA1's noise and the electrode switches' kT/C are sampled at its end. q_int1 is
    // the charge C_X [v_n(end of P2) - v_n(end of AZ)] that OTA1's noise leaves in Cf1 each sample: the
    // .noise spectra of the AZ and P2 configurations weighted by the double-sampling transfer
    // (nyameas.model_params.int1_noise_charge).
    // x2[k] = x2[k-1] + s[k]: Cs2 gives the x1 it sampled, coefficient a_s k2 from the sign check.
    always @(posedge P2) if (RUN) begin : p2_phase
        real q_fb, q_n;
        advance_mech();
        if (v) begin
            q_fb = -(vrp - vfp) * (cplus(x) + cg);
            vsp = vfp;
        end else begin
            q_fb = (vfn - vrn) * (cminus(x) + cg);
            vsn = vfn;
        end
        q_n = q_int1 * gauss() + q_el_rms * gauss();
        x1 = clip(s_true + k1 * ((1.0 - eps2) * q_fb + q_n), swing1);
        x2c = x2c + a_s * k2 * (s_seen + v_cs2_rms * gauss());
        clip_y();
    end
endmodule
