// nyacap_seq_reset_tb: reset test of nyacap_seq that fails on any unknown output (x or z).
// Runs on the RTL (rtl/nyacap_seq.sv) or, compiled with the kit's Verilog cell models, on the
// synthesised gate netlist (build/rtl/nyacap_seq.v); rtl/tb/seq.sh compiles and runs both.
// RST_N is driven low at time 0 (power-up: asserted from the first instant), released 9 ns before a
// CLK edge, asserted again asynchronously in the middle of slot 6 of the fourth sample, released 5 ns
// after an edge, then a 20 ns reset pulse between two edges, released mid-slot.
// Every output (AZ_N, P1, STB, P2, RUN) is checked for x or z on each change and every 1 ns from
// 1 ns after time 0 (the gate models' clear-to-output steps take 1 ps each) to the end.
// Each unknown found prints 'UNKNOWN t=... OUT=value' and counts once; the summary lines are
//   reset_unknown_outputs N
//   reset_bench_end
`timescale 1ns / 1ps
module nyacap_seq_reset_tb;
    localparam real TCLK = 125.0;    // 8 MHz slot clock
    logic CLK, RST_N;
    wire  AZ_N, P1, STB, P2, RUN;
    integer unknown = 0;
    bit     armed = 0;

    nyacap_seq dut (.CLK(CLK), .RST_N(RST_N), .AZ_N(AZ_N), .P1(P1), .STB(STB), .P2(P2), .RUN(RUN));

    // CLK low at time 0, rising edges at 62.5 ns + k 125 ns.
    initial begin
        CLK = 1'b0;
        forever #(TCLK / 2) CLK = ~CLK;
    end

    task automatic check(input string why);
        logic [4:0] o;
        o = {AZ_N, P1, STB, P2, RUN};
        if (armed && $isunknown(o)) begin
            unknown++;
            $display("UNKNOWN t=%0.3f ns (%s) AZ_N=%b P1=%b STB=%b P2=%b RUN=%b RST_N=%b", $realtime, why,
                     AZ_N, P1, STB, P2, RUN, RST_N);
        end
    endtask

    always @(AZ_N or P1 or STB or P2 or RUN) check("change");
    initial begin
        #1.0 armed = 1;
        forever begin check("tick"); #1.0; end
    end

    // time of the next rising CLK edge after now
    function automatic real next_edge();
        real k;
        k = $floor(($realtime - TCLK / 2) / TCLK) + 1.0;
        return TCLK / 2 + k * TCLK;
    endfunction

    initial begin
        RST_N = 1'b0;                          // asserted from the first instant
        #(4 * TCLK + TCLK / 2 - 9.0);          // 9 ns before the 5th edge
        RST_N = 1'b1;
        #(3 * 8 * TCLK + 6 * TCLK + 30.0);     // into the 4th sample, slot 6, 30 ns after its edge
        RST_N = 1'b0;                          // asserted asynchronously mid-slot
        #(next_edge() + 2 * TCLK + 5.0 - $realtime);   // 5 ns after the third edge in reset
        RST_N = 1'b1;
        #(2 * 8 * TCLK + 2 * TCLK + 40.0);     // two samples on: slot 2, 40 ns after its edge
        RST_N = 1'b0;                          // a 20 ns pulse with no edge inside
        #20.0;
        RST_N = 1'b1;
        #(3 * 8 * TCLK);
        $display("reset_unknown_outputs %0d", unknown);
        $display("reset_bench_end");
        $finish;
    end
endmodule
