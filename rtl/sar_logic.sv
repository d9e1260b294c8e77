// sar_logic: SAR sequencer, decision registers and RS code correction of opampfreesar.
//
// A conversion takes 14 clocks: two of track, the MSB and RS compares, nine binary compares, and one
// clock that registers the corrected code {D9..D0} + 32*D_RS - 16 (clamped to 0..1023) while the
// equaliser shorts the top plates. Every register acts on clk's falling edge, where it takes the
// comparator's decision and steps the bottom plates; clk_cmp, the comparator's clock, is clk itself
// here and a leaf of the routed block's clock tree. Sequence and ctl layout: doc/logic.md.
`timescale 1ns / 1ps

module sar_logic (
    input  logic        clk,      // 140 MHz; registers on its falling edge
    input  logic        rst_n,    // asynchronous, active low
    input  logic        cmp,      // comparator decision, held until clk_cmp rises
    output logic        clk_cmp,  // comparator clock, evaluates on its rising edge
    output logic        track,    // input switches on (F0..F2)
    output logic        eq,       // top-plate equaliser on (F13, reset)
    output logic [35:0] ctl,      // bottom-plate drivers (doc/logic.md)
    output logic [9:0]  dout,     // corrected code of the last conversion
    output logic        eoc       // dout is new (F13)
);

  // Comparator clock
  // A feed-through here; the flow balances its port with the registers' clock pins (review R18).
  assign clk_cmp = clk;

  // Falling edges of a conversion
  localparam logic [3:0] E_TRACK_ON  = 4'd0;   // F0
  localparam logic [3:0] E_SAMPLE    = 4'd2;   // F2: track falls
  localparam logic [3:0] E_MSB       = 4'd3;   // F3: D9, +-256 step
  localparam logic [3:0] E_RS        = 4'd4;   // F4: D_RS, +-16 step
  localparam logic [3:0] E_LSB       = 4'd12;  // F12: D1, +-1 step
  localparam logic [3:0] E_DONE      = 4'd13;  // F13: D0, code out, start state, eq on

  // ctl positions on one side
  localparam int LSB_POS = 16;
  localparam int RS_POS  = 17;
  localparam int N_OFS   = 18;

  // Start state: a halves 1, b halves 0, LSB unit 1, RS 0
  localparam logic [17:0] SIDE_START = {1'b0, 1'b1, {8{2'b01}}};
  localparam logic [35:0] CTL_START  = {SIDE_START, SIDE_START};

  // Step edge of split bit k
  function automatic logic [3:0] split_edge(input int k);
    split_edge = (k == 0) ? E_MSB : 4'(k + 4);
  endfunction

  // State
  logic [3:0] phase;   // last falling edge; E_DONE in reset
  logic [9:1] d;       // D9..D1 (D0 is cmp at F13)
  logic       d_rs;    // RS decision

  logic [3:0] nxt;     // falling edge being taken
  assign nxt = (phase >= E_DONE) ? E_TRACK_ON : phase + 4'd1;

  // Corrected code, clamped
  logic [10:0] raw;    // {D9..D0} + 32*D_RS: 0..1055
  logic [9:0]  code;
  assign raw  = {1'b0, d[9:1], cmp} + (d_rs ? 11'd32 : 11'd0);
  assign code = (raw < 11'd16)   ? 10'd0 :
                (raw > 11'd1039) ? 10'd1023 :
                10'(raw - 11'd16);

  // Sequencer
  // rst_n acts at once but must be released away from a falling edge (recovery, removal).
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= E_DONE;
      track <= 1'b0;
      eq    <= 1'b1;
      eoc   <= 1'b0;
      ctl   <= CTL_START;
      dout  <= 10'd0;
      d     <= '0;
      d_rs  <= 1'b0;
    end else begin
      phase <= nxt;

      if (nxt == E_TRACK_ON) begin
        track <= 1'b1;
        eq    <= 1'b0;
        eoc   <= 1'b0;
        ctl   <= CTL_START;  // also after a disturbed phase
      end

      if (nxt == E_SAMPLE) track <= 1'b0;

      // Split bits: D9, D8..D2
      for (int k = 0; k < 8; k++) begin
        if (nxt == split_edge(k)) begin
          d[9 - k] <= cmp;
          if (cmp) begin
            ctl[2*k]             <= 1'b0;  // P a-half VREF -> GND: TOPP falls
            ctl[N_OFS + 2*k + 1] <= 1'b1;  // N b-half GND -> VREF: TOPN rises
          end else begin
            ctl[2*k + 1]         <= 1'b1;  // P b-half GND -> VREF: TOPP rises
            ctl[N_OFS + 2*k]     <= 1'b0;  // N a-half VREF -> GND: TOPN falls
          end
        end
      end

      if (nxt == E_RS) begin
        d_rs <= cmp;
        if (cmp) ctl[N_OFS + RS_POS] <= 1'b1;  // N RS GND -> VREF: residue falls by 16
        else     ctl[RS_POS]         <= 1'b1;  // P RS GND -> VREF: residue rises by 16
      end

      if (nxt == E_LSB) begin
        d[1] <= cmp;
        if (cmp) ctl[LSB_POS]         <= 1'b0;  // P LSB unit VREF -> GND: residue falls by 1
        else     ctl[N_OFS + LSB_POS] <= 1'b0;  // N LSB unit VREF -> GND: residue rises by 1
      end

      if (nxt == E_DONE) begin
        dout <= code;        // D0 = cmp enters here
        eoc  <= 1'b1;
        eq   <= 1'b1;
        ctl  <= CTL_START;
      end
    end
  end

endmodule
