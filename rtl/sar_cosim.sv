// sar_cosim: d_cosim wrapper of sar_logic for ngspice (Icarus through ivlng).
`timescale 1ns / 1ps

// One input and one output vector, MSB on the first pin; ivlng moves at most 32 bits a port (a
// wider one hangs ngspice), so the 49 outputs are cut in two, high part first.
// No delay here: a delay inside Icarus runs it ahead of ngspice's accepted time, and a rejected
// step then leaves it in the future. The 0.5 ns clock-to-output is d_cosim's `delay`.
module sar_cosim (
    input  logic [2:0]  din,      // {rst_n, cmp, clk}
    output logic [16:0] dout_hi,  // {eoc, dout[9:0], ctl[35:30]}
    output logic [31:0] dout_lo   // {ctl[29:0], eq, track}
);

  logic        track, eq, eoc;
  logic [35:0] ctl;
  logic [9:0]  code;

  sar_logic u_logic (
      .clk  (din[0]),
      .rst_n(din[2]),
      .cmp  (din[1]),
      .clk_cmp(),  // ideal tree in simulation: the comparator takes CLK
      .track(track),
      .eq   (eq),
      .ctl  (ctl),
      .dout (code),
      .eoc  (eoc)
  );

  assign {dout_hi, dout_lo} = {eoc, code, ctl, eq, track};

endmodule
