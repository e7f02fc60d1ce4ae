// DIETRA encoder: 15-bit thermometer -> 4-bit binary, retimed at CLK.
//
// The thermometer register is the retiming register: 15 flops sample T[14:0] on CLK's
// rising edge (async active-low reset to 0). One-hot bubble correction and the ROM after it
// are combinational, so CODE is valid one encoder delay after the edge and is not
// registered again (one flop stage, one cycle of latency).
//
// Reset synchroniser (R26): RST_N comes from a pin, asynchronous to CLK. It resets two flops
// in a chain at once (asynchronous assert); once RST_N is high they shift in ones on CLK
// (synchronous release), and the second flop's output rst_q_n is the register's reset. So
// RST_N's release reaches the register only through a flop clocked by CLK, a path the flow
// times (recovery and removal at the register's reset pins) like any other. Two flops, not
// one: a release inside the first flop's window may leave it metastable, and it then has a
// whole clock period (200 ns at 5 MHz, against a resolution time constant of tens of ps) to
// settle before the second flop samples it; the register never sees a half-released reset.
// What CODE reads:
//   - RST_N low: both synchroniser flops clear, rst_q_n falls, the register clears and CODE
//     goes to 0 at once (a few gate delays, no clock edge needed), whatever CLK and T do.
//   - RST_N released: the first edge after the release sets the first flop, the second edge
//     sets rst_q_n; the register leaves reset just after that edge and its first sample is
//     taken by the third edge. CODE stays 0 through the first two edges after the release
//     and reads the input from the third on: the release takes effect two edges later than
//     with the register reset straight from the pin. A release right at an edge may be
//     taken by that edge or by the next one (one edge more).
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

    logic [1:0]  rst_sync;     // reset synchroniser: rst_sync[0] first, rst_sync[1] second
    logic        rst_q_n;      // synchronised reset: asserted with RST_N, released on CLK
    logic [14:0] t_q;          // thermometer register
    logic [17:0] tx;           // extended: tx[i] = t[i-2], padded 1 1 below and 0 above
    logic [15:0] h;            // one-hot, h[c] = 1 for code c

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_q_n = rst_sync[1];

    always_ff @(posedge clk or negedge rst_q_n) begin
        if (!rst_q_n) t_q <= '0;
        else          t_q <= t;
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
