// DIETRA encoder reset test (Icarus): every input unknown before reset; once RST_N is low,
// every CODE bit must be 0 or 1, whatever CLK and T do. Run by benches/encoder_reset.sh on
// the RTL and on the synthesised kit-cell netlist (same module name and ports).
//
//   0 ns        CLK, RST_N and T[14:0] all x
//   20 ns       RST_N falls (and stays low); CLK and T stay x
//   60..180 ns  CLK runs (40 ns a period: the register only sees edges), T x
//   180..460 ns T all ones, then 005F (a bubble), then 00FF, CLK running
//   460..500 ns CLK and T back to x
// CODE is sampled every 5 ns from 25 to 500 ns.
// Prints: unknown_outputs (CODE bits that were x or z at any sample after RST_N fell, 0..4;
// row logic_reset), nonzero_outputs (bits at 1 in reset: CODE is 0 in reset),
// unknown_register_bits (bits of the thermometer register t_q ever unknown then, 0..15; not
// with NO_REGISTER_NAMES defined, for a netlist that renames t_q),
// samples, then 'encoder_reset: done'.
`timescale 1ns / 1ps

module encoder_reset;

    logic        clk, rst_n;
    logic [14:0] t;
    wire  [3:0]  code;

    dietra_encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .code(code));

    logic [3:0] unknown = '0, high = '0;
    logic [14:0] unknown_q = '0;
    int samples = 0;
    bit in_reset = 0;

    // sample CODE every 5 ns once RST_N has fallen (first sample 5 ns after it)
    initial begin
        wait (in_reset);
        repeat (96) begin
            #5;
            samples++;
            for (int b = 0; b < 4; b++) begin
                if (code[b] !== 1'b0 && code[b] !== 1'b1) unknown[b] = 1'b1;
                else if (code[b] === 1'b1) high[b] = 1'b1;
            end
            // The RTL's ROM (if (h[c])) reads an unknown one-hot as 0, so CODE alone can't
            // show an unreset register there: the thermometer register is read too (its
            // name t_q is kept by synthesis, not by the flow's routed netlist).
`ifndef NO_REGISTER_NAMES
            for (int k = 0; k < 15; k++)
                if (dut.t_q[k] !== 1'b0 && dut.t_q[k] !== 1'b1) unknown_q[k] = 1'b1;
`endif
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("nonzero_outputs = %0d", $countones(high));
`ifndef NO_REGISTER_NAMES
        $display("unknown_register_bits = %0d", $countones(unknown_q));
`endif
        $display("samples = %0d", samples);
        $display("encoder_reset: done");
        $finish;
    end

    initial begin
        clk = 1'bx; rst_n = 1'bx; t = 'x;
        #20 rst_n = 1'b0; in_reset = 1;
        #40;
        // a running clock with T unknown, then known patterns, RST_N held low
        repeat (3) begin clk = 1'b0; #20 clk = 1'b1; #20; end
        t = '1;
        repeat (2) begin clk = 1'b0; #20 clk = 1'b1; #20; end
        t = 15'h005f;
        repeat (2) begin clk = 1'b0; #20 clk = 1'b1; #20; end
        t = 15'h00ff;
        repeat (3) begin clk = 1'b0; #20 clk = 1'b1; #20; end
        clk = 1'bx; t = 'x;
    end

    // a run that does not finish within its count of samples has failed: no figures
    initial begin
        #10000;
        $display("encoder_reset: did not finish");
        $finish;
    end

endmodule
