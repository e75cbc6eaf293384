// nyacap_sensor: bench model of a differential capacitive accelerometer (not part of the IP).
//
//   m x'' + b x' + k x = m a + F_es,     a = accel_g * g0
//   (with t_step_us > 0, a ramps linearly from accel_g to accel2_g over t_ramp_us starting at
//   t_step_us: the overload and recovery sweep; t_step_us = 0, the default, leaves a = accel_g)
//   C+ = C0 / (1 - x/d0)   between sp and sm      (x > 0 closes the sp gap)
//   C- = C0 / (1 + x/d0)   between sn and sm
//   F_es = 1/2 V(sp,sm)^2 dC+/dx + 1/2 V(sn,sm)^2 dC-/dx   (both gaps, actual electrode voltages)
//   I(sp,sm) = ddt(C+ V(sp,sm)),  I(sn,sm) = ddt(C- V(sn,sm))  (charge-based: charge is conserved
//                                                              while the plates move)
//   V(xout) = x/d0 = (C+ - C-)/(C+ + C-)   through a 1 ohm source
//
// k follows from the sensitivity at small x: C+ - C- ~ 2 C0 x/d0, so
//   k = 2 C0 m g0 / (d0 * sens)   (sens in F/g; 11.16 N/m, f_n = 3.76 kHz at the defaults),
// unless k is given (> 0). b = m omega_n / Q.
//
// Mechanical states are internal nodes scaled to O(1) volts so that ngspice's tolerances suit them:
//   xn = x/d0 (1 V = one rest gap), vn = x'/(d0 omega_n).
// Each internal node's row has its own diagonal term; at DC the ddt terms vanish, so the operating
// point is the mechanical equilibrium for accel_g and the electrode voltages of the bench
// (electrostatic force included).
// Over-range stops at +-0.9 d0 bound the plate capacitances and the force (see the analog block).
// Pads (0.5 pF on sm, sp, sn) are bench capacitors in the decks, not in this model.
// Continuous-time only: ddt of charges and plain arithmetic (no events).

`include "constants.vams"
`include "disciplines.vams"

module nyacap_sensor(sp, sn, sm, xout);
    inout sp, sn, sm;
    output xout;
    electrical sp, sn, sm, xout;
    electrical xn, vn;                              // x/d0 and x'/(d0 omega_n), volts

    (*type="instance"*) parameter real accel_g = 0.0;  // acceleration, g (settable per instance)
    (*type="instance"*) parameter real accel2_g = 0.0;        // acceleration after the step, g
    (*type="instance"*) parameter real t_step_us = 0.0 from [0:inf); // start of the step, us; 0 = none
    parameter real t_ramp_us = 0.5 from (0:inf);   // duration of the step's ramp, us
    parameter real c0    = 320e-15 from (0:inf);    // rest capacitance per side, F
    parameter real d0    = 2.5e-6  from (0:inf);    // rest gap, m
    parameter real mass  = 2e-8    from (0:inf);    // proof mass, kg
    parameter real sens  = 4.5e-15 from (0:inf);    // C+ - C- per g at small x, F/g
    parameter real k     = 0.0     from [0:inf);    // spring, N/m; 0 = derived from sens
    parameter real q     = 0.7     from (0:inf);    // quality factor
    parameter real g0    = 9.80665 from (0:inf);    // standard gravity, m/s^2
    parameter real rout  = 1.0     from (0:inf);    // xout source resistance, ohm

    real kk, wn, tau, xr, cp, cn, dcp, dcn, vp, vm, fes, fext, acc, fr;

    analog begin
        kk  = (k > 0.0) ? k : 2.0 * c0 * mass * g0 / (d0 * sens);
        wn  = sqrt(kk / mass);
        tau = 1.0 / wn;

        // Stops: the plates never come closer than 0.1 d0 (an over-range stop, as a real sensor has).
        // Without them the force, ~1/(1 - x/d0)^2, has a second equilibrium near contact (x/d0 = 0.977
        // at ss_cold, mismatch sample 4, -2 g, with XP at its reset level), which the operating point
        // once reached; with them the rest position near 0 is the only one. Within +-0.9 d0 nothing changes.
        xr  = V(xn);                                // x/d0
        if (xr > 0.9)
            xr = 0.9;
        else if (xr < -0.9)
            xr = -0.9;
        cp  = c0 / (1.0 - xr);
        cn  = c0 / (1.0 + xr);
        dcp =  c0 / (d0 * (1.0 - xr) * (1.0 - xr)); // dC+/dx
        dcn = -c0 / (d0 * (1.0 + xr) * (1.0 + xr)); // dC-/dx
        vp  = V(sp, sm);
        vm  = V(sn, sm);
        fes = 0.5 * vp * vp * dcp + 0.5 * vm * vm * dcn;
        // acceleration: accel_g, or a ramp to accel2_g from t_step_us (plain arithmetic on $abstime;
        // the decks' maximum step, 20 ns, resolves the 0.5 us ramp)
        acc = accel_g;
        if (t_step_us > 0.0) begin
            fr = ($abstime * 1e6 - t_step_us) / t_ramp_us;
            if (fr > 1.0)
                fr = 1.0;
            else if (fr < 0.0)
                fr = 0.0;
            acc = accel_g + (accel2_g - accel_g) * fr;
        end
        fext = (mass * acc * g0 + fes) / (kk * d0);  // force in units of k d0

        // electrodes: charge-based currents
        I(sp, sm) <+ ddt(cp * vp);
        I(sn, sm) <+ ddt(cn * vm);

        // force balance, normalised by k d0:  xn + vn/Q + tau vn' = fext
        I(xn) <+ V(xn) + V(vn) / q + tau * ddt(V(vn)) - fext;
        // velocity definition:  vn = tau xn'
        I(vn) <+ V(vn) - tau * ddt(V(xn));

        // output x/d0 through a stiff (rout) source
        I(xout) <+ (V(xout) - V(xn)) / rout;
    end
endmodule
