// nyacap_model_tb: the RTL sequencer (rtl/nyacap_seq.sv) on an 8 MHz clock driving the real-number model.
// CLK: first rising edge at 10 ns, then every 125 ns (as benches/modulator_bench.sp); RST_N low until 0.501 us.
// Acceleration (g) from plusargs: +accel_g=G static, +tone_g=A +tone_hz=F a sine added, +step_g=G2 +step_us=T
// a step to G2 at T us. +samples=N written after +skip=M start-up samples; +out=FILE gets one line a sample,
// "k bit xd0", 150 ns after each rising edge of P2 (the instant nyameas.bitstream reads a transistor run),
// k counting from 1 at the first P2 after reset. The model reads +params, +noise, +seed itself.
`timescale 1ns/1ps
module nyacap_model_tb;
    logic CLK = 1'b0, RST_N = 1'b0;
    logic AZ_N, P1, STB, P2, RUN, BS;
    real accel_g, xd0;
    real g_static, tone_g, tone_hz, step_g, step_us;
    integer samples, skip, fd, k, written;
    string out;

    nyacap_seq seq (.CLK(CLK), .RST_N(RST_N), .AZ_N(AZ_N), .P1(P1), .STB(STB), .P2(P2), .RUN(RUN));
    nyacap_model dut (.AZ_N(AZ_N), .P1(P1), .STB(STB), .P2(P2), .RUN(RUN), .accel_g(accel_g), .BS(BS), .xd0(xd0));

    initial begin
        if (!$value$plusargs("accel_g=%f", g_static)) g_static = 0.0;
        if (!$value$plusargs("tone_g=%f", tone_g)) tone_g = 0.0;
        if (!$value$plusargs("tone_hz=%f", tone_hz)) tone_hz = 0.0;
        if (!$value$plusargs("step_g=%f", step_g)) step_g = 0.0;
        if (!$value$plusargs("step_us=%f", step_us)) step_us = -1.0;
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "nyacap_model_tb: no +samples=N");
        if (!$value$plusargs("skip=%d", skip)) skip = 0;
        if (!$value$plusargs("out=%s", out)) $fatal(1, "nyacap_model_tb: no +out=FILE");
        if (samples <= 0 || skip < 0) $fatal(1, "nyacap_model_tb: bad +samples or +skip");
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "nyacap_model_tb: cannot write %s", out);
        k = 0; written = 0;
    end

    // acceleration: static + tone + step, refreshed every 25 ns (the model reads it at each phase edge)
    always begin
        accel_g = g_static + tone_g * $sin(2.0 * 3.14159265358979323846 * tone_hz * $realtime * 1e-9);
        if (step_us >= 0.0 && $realtime >= step_us * 1000.0) accel_g = step_g;
        #25;
    end

    // clock: rising at 10 ns + k 125 ns; reset released at 501 ns
    initial begin
        #10;
        forever begin CLK = 1'b1; #62.5; CLK = 1'b0; #62.5; end
    end
    initial #501 RST_N = 1'b1;

    // one line a sample, 150 ns after each rising edge of P2
    always @(posedge P2) if (RUN) begin
        k = k + 1;
        #150;
        if (k > skip) begin
            $fdisplay(fd, "%0d %0d %.9e", k, BS, xd0);
            written = written + 1;
            if (written == samples) begin
                $fclose(fd);
                $finish;
            end
        end
    end
endmodule
