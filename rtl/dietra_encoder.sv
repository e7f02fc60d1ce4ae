// DIETRA encoder: 15-bit thermometer -> 4-bit binary, retimed at CLK.
//
// The thermometer register is the retiming register: 15 flops sample T[14:0] on CLK's
// rising edge (async active-low reset to 0). One-hot bubble correction and the ROM after it
// are combinational, so CODE is valid one encoder delay after the edge and is not
// registered again (one flop stage, one cycle of latency).
//
// Bubble correction: h[c] = t[c-2] & t[c-1] & ~t[c], c = 0..15, with t[-2] = t[-1] = 1 and
// t[15] = 0. A comparator caught mid-swing next to the top (a lone 0 one place below it)
// is removed. Known limit: a lone 0 two or more places below the top gives a wrong code.
// In reset t = 0, so h[0] = 1 and CODE = 0.

module dietra_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] t,     // thermometer from the comparators, t[k] = 1 when I_in > T_k
    output logic [3:0]  code
);

    logic [14:0] t_q;          // thermometer register
    logic [17:0] tx;           // extended: tx[i] = t[i-2], padded 1 1 below and 0 above
    logic [15:0] h;            // one-hot, h[c] = 1 for code c

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) t_q <= '0;
        else        t_q <= t;
    end

    assign tx = {1'b0, t_q, 2'b11};

    always_comb begin
        for (int c = 0; c < 16; c++) begin
            h[c] = tx[c] & tx[c+1] & ~tx[c+2];
        end
    end

    // ROM: code bit b is the OR of the one-hots whose index has bit b set.
    always_comb begin
        code = '0;
        for (int c = 0; c < 16; c++) begin
            if (h[c]) code = code | 4'(c);
        end
    end

endmodule
