// Ramp bench of the real-number model (benches/model_bench.py runs it in Icarus):
// the input current climbs 0 -> 16 LSB in steps of 1/steps_per_lsb LSB, one step a clock
// cycle (5 MHz); the encoder retimes the thermometer at each rising edge. T_k(model) is the
// input, midway between the last sample read as code <= k and the first read as code > k,
// printed in LSB as model_th<k>. The model's own threshold (th[k] / I_REF) is printed as
// model_eq_th<k>, so that the code path and the equation can be compared.
// Plusargs: +iref=AMPERES (required), +dietra_params=FILE (read by the model),
// +steps_per_lsb=N (default 2000; make linearity takes 500 for its many draws).
`timescale 1ns / 1ps

module model_ramp;
    int          steps_per_lsb;

    real         i_anode, i_ref, x_prev, x_now;
    logic        clk, rst_n;
    logic [3:0]  code, code_prev;
    real         th_code [0:14];
    logic [14:0] seen;

    dietra_model dut (.i_anode(i_anode), .i_ref(i_ref), .clk(clk), .rst_n(rst_n), .code(code));

    initial begin
        if (!$value$plusargs("iref=%f", i_ref) || !(i_ref > 0.0))
            $fatal(1, "model_ramp: +iref=AMPERES missing or not positive");
        if (!$value$plusargs("steps_per_lsb=%d", steps_per_lsb)) steps_per_lsb = 2000;
        if (steps_per_lsb < 10) $fatal(1, "model_ramp: +steps_per_lsb below 10");
        clk = 0; rst_n = 0; i_anode = 0.0; seen = '0;
        repeat (3) begin #100 clk = 1; #100 clk = 0; end
        if (code !== 4'd0) $fatal(1, "model_ramp: code %b in reset, want 0", code);
        rst_n = 1;
        code_prev = 0; x_prev = 0.0;
        for (int n = 0; n <= 16 * steps_per_lsb; n++) begin
            x_now = real'(n) / steps_per_lsb;
            i_anode = x_now * i_ref;
            #100 clk = 1;          // the encoder samples t here
            #100 clk = 0;          // code is settled
            if ($isunknown(code)) $fatal(1, "model_ramp: unknown code at %f LSB", x_now);
            for (int k = 0; k < 15; k++)
                if (!seen[k] && code > k) begin
                    th_code[k] = (x_prev + x_now) / 2.0;
                    seen[k] = 1'b1;
                end
            code_prev = code;
            x_prev = x_now;
        end
        if (seen != '1) $fatal(1, "model_ramp: thresholds never crossed: %b", ~seen);
        if (code !== 4'd15) $fatal(1, "model_ramp: code %0d at 16 LSB, want 15", code);
        for (int k = 0; k < 15; k++) $display("model_th%0d = %.6f", k, th_code[k]);
        for (int k = 0; k < 15; k++) $display("model_eq_th%0d = %.6f", k, dut.th[k] / i_ref);
        $finish;
    end
endmodule
