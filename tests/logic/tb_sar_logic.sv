// tb_sar_logic: self-checking Icarus bench of sar_logic and its d_cosim wrapper.
//
// A CDAC and comparator model independent of the design's internals feeds cmp, with early-decision
// errors injected at the MSB and RS compares, and each code is checked against ceil(vin) + 511,
// clamped. Throughout, the 14-clock sequence is checked edge by edge, with no unknown output and
// clk_cmp equal to clk. Models, sections and plusargs: doc/logic.md. Prints "failures = N" and
// "unknown_outputs = N"; exits non-zero only when it cannot finish (time-out) or its workload fails.
`timescale 1ns / 1ps

module tb_sar_logic;

  localparam realtime T_CLK = 1000.0ns / 140.0;  // 140 MHz
  localparam int      MAX_REPORTS = 20;          // failures printed in full

  // Start state of one side: a halves 1, b halves 0, LSB unit 1, RS 0 (typed in from the spec).
  localparam logic [17:0] SIDE_START = 18'b01_01010101_01010101;
  localparam logic [35:0] CTL_START  = {SIDE_START, SIDE_START};

  // ---------------------------------------------------------------- DUT and wrapper
  logic        clk = 1'b0, rst_n = 1'b1, cmp = 1'b0;  // rst_n falls at 0.2 ns (power-up reset)
  logic        clk_cmp, track, eq, eoc;
  logic [35:0] ctl;
  logic [9:0]  dout;

  sar_logic dut (.clk, .rst_n, .cmp, .clk_cmp, .track, .eq, .ctl, .dout, .eoc);

  logic [16:0] w_hi;
  logic [31:0] w_lo;
  sar_cosim wrapper (.din({rst_n, cmp, clk}), .dout_hi(w_hi), .dout_lo(w_lo));

  always #(T_CLK / 2) clk = ~clk;

  // ---------------------------------------------------------------- bookkeeping
  int failures = 0, checks = 0, unknown_outputs = 0, expected_misses = 0;
  int perturb = 0;
  string vcd_file = "";

  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_REPORTS) $display("FAIL %0t ps: %s", $time, what);
    else if (failures == MAX_REPORTS + 1) $display("(further failures counted, not printed)");
  endtask

  // One check: the message is formatted only when it fails (formatting every pass is slow).
  // A single if-else statement, so that it can stand as a case item or after an if.
  `define CHECK(ok, what) if (ok) checks++; else fail(what)

  function automatic int count_unknown();
    logic [48:0] all;
    int n = 0;
    all = {track, eq, eoc, ctl, dout};
    if (!$isunknown(all)) return 0;  // fast path
    for (int i = 0; i < 49; i++) n += $isunknown(all[i]);
    return n;
  endfunction

  // ---------------------------------------------------------------- CDAC and comparator models
  real vin_in = 0.0;      // applied input (LSB), changed only while tracking
  real vin_s  = 0.0;      // held input
  real e_msb_in = 0.0, e_rs_in = 0.0;  // errors for the next conversion
  real e_msb = 0.0, e_rs = 0.0;        // errors of the conversion in progress
  bit  rs_toward_msb_in = 1'b0, rs_toward_msb = 1'b0;
  int  n_cmp = 99;        // compares since track fell (1 = MSB, 2 = RS, ..., 11 = D0)
  integer seed = 20240611;

  // Charge moved on one side, in LSB: sum of w_i * (ctl_i - start_i). The a halves of k = 0..7
  // read as an 8-bit number with k = 0 (128 units) as its MSB, and so do the b halves.
  function automatic real side_q(input logic [17:0] s);
    int a_val, b_val;
    a_val = {s[0], s[2], s[4], s[6], s[8], s[10], s[12], s[14]};   // a halves, start at 1
    b_val = {s[1], s[3], s[5], s[7], s[9], s[11], s[13], s[15]};   // b halves, start at 0
    return real'(a_val - 255) + real'(b_val) + real'(int'(s[16]) - 1) + 16.0 * real'(s[17]);
  endfunction

  function automatic real residue();
    return vin_s + side_q(ctl[17:0]) - side_q(ctl[35:18]);
  endfunction

  always @(negedge track) begin  // sampling instant
    vin_s = vin_in;
    e_msb = e_msb_in;
    e_rs  = e_rs_in;
    rs_toward_msb = rs_toward_msb_in;
    n_cmp = 0;
  end

  always @(posedge clk) begin
    real seen;
    n_cmp++;
    if (track !== 1'b0 || n_cmp > 11) begin
      cmp <= $random(seed);      // no compare of this conversion: the logic must ignore it
    end else begin
      seen = residue();
      if (n_cmp == 1) seen += e_msb;
      if (n_cmp == 2) seen += rs_toward_msb ? ((ctl[0] == 1'b0) ? e_rs : -e_rs) : e_rs;
      cmp <= (seen > 0.0);
    end
  end

  function automatic int expected_code(input real v);
    int c = int'($ceil(v)) + 511;
    if (c < 0) c = 0;
    if (c > 1023) c = 1023;
    return c;
  endfunction

  // ---------------------------------------------------------------- sequence checks
  int      nedge = 0;          // falling edges so far
  int      f0_edge = -1000;    // edge number of this conversion's F0 (track rise); -1000: none yet
  realtime t_neg = -1.0ns;
  logic [35:0] ctl_prev;
  logic [9:0]  dout_prev;
  bit      seq_on = 1'b0;      // sequence checks armed (after the first F0 following a release)

  always @(negedge clk) begin
    nedge++;
    t_neg = $realtime;
  end

  always @(negedge rst_n) begin
    seq_on  = 1'b0;
    f0_edge = -1000;
  end

  // clk_cmp is clk (the tree is ideal here), in reset too.
  always @(clk) begin
    #1ps;
    if ($realtime > 1ns) `CHECK(clk_cmp === clk, $sformatf("clk_cmp = %b with clk = %b", clk_cmp, clk));
  end

  // Outputs change only at falling edges (reset assertion aside).
  always @(track, eq, ctl, dout, eoc) begin
    if (rst_n === 1'b1 && $realtime != t_neg)
      fail($sformatf("an output changed %0.3f ns after the last falling edge", ($realtime - t_neg) / 1ns));
  end

  // F0 is the track rise; the previous F0 was 14 edges before.
  always @(posedge track) begin
    if (seq_on) `CHECK(nedge - f0_edge == 14, $sformatf("track rose %0d edges after the previous rise, not 14", nedge - f0_edge));
    f0_edge = nedge;
    seq_on  = 1'b1;
  end

  // Edge-by-edge expectations, checked half a clock after each falling edge.
  always @(posedge clk) begin
    int f, changed;
    bit away;
    logic [35:0] flips;
    if (seq_on && rst_n === 1'b1) begin
      f = nedge - f0_edge;  // index of the last falling edge in this conversion
      `CHECK(f >= 0 && f <= 13, $sformatf("edge index %0d outside F0..F13 (no track rise after F13)", f));
      `CHECK(track === (f <= 1), $sformatf("track = %b after F%0d", track, f));
      `CHECK(eq === (f == 13), $sformatf("eq = %b after F%0d", eq, f));
      `CHECK(eoc === (f == 13), $sformatf("eoc = %b after F%0d", eoc, f));
      `CHECK(!(track && eq), "track and eq both on");
      if (f != 13) `CHECK(dout === dout_prev, $sformatf("dout changed after F%0d", f));
      flips = ctl ^ ctl_prev;        // a variable: Icarus 13 miscounts $countones(a ^ b)
      changed = $countones(flips);
      away = (flips & (ctl_prev ^ CTL_START)) == '0;  // a bit may only leave its start value
      case (f)
        0, 1, 2, 13: `CHECK(ctl === CTL_START, $sformatf("ctl not in the start state after F%0d", f));
        4, 12:       `CHECK(changed == 1 && away, $sformatf("F%0d: %0d ctl bits changed (1 expected, away=%b)", f, changed, away));
        default:     `CHECK(changed == 2 && away, $sformatf("F%0d: %0d ctl bits changed (2 expected, away=%b)", f, changed, away));
      endcase
    end
    ctl_prev  = ctl;
    dout_prev = dout;
  end

  // No unknown output at any rising edge once reset has been asserted.
  always @(posedge clk) begin
    int n;
    if ($realtime > 1ns) begin
      n = count_unknown();
      unknown_outputs += n;
      if (n) fail($sformatf("%0d unknown output bits", n));
    end
  end

  // The wrapper: its outputs are the logic's, with no delay (d_cosim adds the 0.5 ns), in the
  // documented order
  // dout_hi = {eoc, dout[9:0], ctl[35:30]}, dout_lo = {ctl[29:0], eq, track}.
  function automatic bit wrapper_is(input logic tr, input logic e, input logic [35:0] c,
                                    input logic [9:0] d, input logic ec);
    return w_hi[16] === ec && w_hi[15:6] === d && w_hi[5:0] === c[35:30] &&
           w_lo[31:2] === c[29:0] && w_lo[1] === e && w_lo[0] === tr;
  endfunction

  always @(negedge clk) begin
    logic tr0, e0, ec0;
    logic [35:0] c0;
    logic [9:0]  d0;
    if (seq_on && rst_n === 1'b1) begin
      {tr0, e0, c0, d0, ec0} = {track, eq, ctl, dout, eoc};  // before this edge's updates
      #(2ps);
      `CHECK(wrapper_is(track, eq, ctl, dout, eoc), "wrapper outputs not equal to the logic's right after the edge");
    end
  end

  // ---------------------------------------------------------------- conversions
  int n_conv = 0, max_abs_err = 0, exact = 0;

  task automatic convert(input real v, input real e1, input real e2, input bit toward_msb,
                         output int code);
    @(posedge track);            // F0: track on, input applied
    vin_in = v;
    e_msb_in = e1;
    e_rs_in = e2;
    rs_toward_msb_in = toward_msb;
    @(posedge eoc);              // F13 of this conversion
    #1ps;
    code = dout;
    n_conv++;
  endtask

  // tol = 0: exact code; tol = 1: within 1 LSB.
  task automatic conv_check(input real v, input real e1, input real e2, input bit toward_msb,
                            input int tol, input string label);
    int code, want, err;
    convert(v, e1, e2, toward_msb, code);
    want = expected_code(v) + perturb;
    err = code - want;
    if (err < 0) err = -err;
    if (err > max_abs_err) max_abs_err = err;
    if (err == 0) exact++;
    `CHECK(err <= tol, $sformatf("%s: vin %0.6f e_msb %0.4f e_rs %0.4f: dout %0d, expected %0d (tol %0d)",
                               label, v, e1, e2, code, want, tol));
  endtask

  function automatic real rnd(input int lo64, input int hi64);  // uniform k/64, lo64 <= k <= hi64
    int span = hi64 - lo64 + 1;
    int r = $random(seed) % span;
    if (r < 0) r += span;
    return real'(lo64 + r) / 64.0;
  endfunction

  initial begin : main
    int code, want, n0;
    realtime t_rel;
    if (!$value$plusargs("perturb_expected=%d", perturb)) perturb = 0;
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "";

    // ---- reset at power-up: rst_n falls at 0.2 ns while the clock runs
    #0.2ns rst_n = 1'b0;
    #0.8ns;
    n0 = count_unknown();
    unknown_outputs += n0;
    `CHECK(n0 == 0, $sformatf("%0d unknown output bits 1 ns into reset", n0));
    repeat (3) @(negedge clk);
    `CHECK(track === 1'b0 && eq === 1'b1 && ctl === CTL_START && dout === 10'd0 && eoc === 1'b0,
          "reset values: track 0, eq 1, ctl start, dout 0, eoc 0");
    @(posedge clk);
    #(T_CLK / 4) rst_n = 1'b1;                       // release mid high phase, away from edges
    n0 = nedge;
    @(posedge track);
    `CHECK(nedge == n0 + 1, $sformatf("first track rise %0d falling edges after release, not 1", nedge - n0));
    `CHECK(eoc === 1'b0 && dout === 10'd0, "first F0: eoc 0, dout still 0");

    // ---- known points, exact: mid-scale, the 511/512 edge, both ends and the clamps
    conv_check(0.0, 0, 0, 0, 0, "point");            // 511
    conv_check(1.0 / 64, 0, 0, 0, 0, "point");       // 512
    conv_check(-1.0 / 64, 0, 0, 0, 0, "point");      // 511
    conv_check(-511.0, 0, 0, 0, 0, "point");         // 0
    conv_check(-510.5, 0, 0, 0, 0, "point");         // 1
    conv_check(511.5, 0, 0, 0, 0, "point");          // 1023
    conv_check(-528.0, 0, 0, 0, 0, "point");         // 0 (raw code -16)
    conv_check(528.0, 0, 0, 0, 0, "point");          // 1023 (raw 1039)
    conv_check(-600.0, 0, 0, 0, 0, "point");         // over range: 0
    conv_check(600.0, 0, 0, 0, 0, "point");          // over range: 1023
    conv_check(256.0 - 1.0 / 64, 0, 0, 0, 0, "point");
    conv_check(-256.0 + 1.0 / 64, 0, 0, 0, 0, "point");
    conv_check(12.25, 0, 0, 0, 0, "point");          // 524
    conv_check(-12.25, 0, 0, 0, 0, "point");         // 499

    // ---- ideal sweep: -540..+540 in 5/8 LSB from an offset of 1/64 (both clamps)
    for (int k = 0; k * 40 <= 1080 * 64; k++)
      conv_check(-540.0 + 1.0 / 64 + real'(k) * 0.625, 0, 0, 0, 0, "sweep");
    // every code edge: exactly on the integer and 1/64 above it
    for (int i = -530; i <= 530; i += 1) begin
      conv_check(real'(i), 0, 0, 0, 0, "edge");
      conv_check(real'(i) + 1.0 / 64, 0, 0, 0, 0, "edge");
    end
    // random inputs with fractional parts; with +vcd=FILE, the logic's ports and registers over
    // these conversions are the flow's power workload, and the run stops after them
    if (vcd_file != "") begin
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
    end
    repeat (1000) conv_check(rnd(-540 * 64, 540 * 64), 0, 0, 0, 0, "random");
    if (vcd_file != "") begin
      $display("vcd_conversions = 1000");
      $display("failures = %0d", failures);
      if (failures != 0) $fatal(1, "sar_logic bench: %0d failures", failures);
      $finish;
    end
    $display("ideal: %0d conversions, %0d exact, worst |error| %0d", n_conv, exact, max_abs_err);

    // ---- early-decision errors, up to 12 LSB, must be corrected (within 1 LSB)
    n0 = n_conv; exact = 0; max_abs_err = 0;
    // MSB compare, both signs, inputs near mid-scale (where the MSB flips)
    for (int k = -30 * 4; k <= 30 * 4; k++) begin
      conv_check(real'(k) / 4 + 1.0 / 64, 12.0, 0, 0, 1, "msb_err");
      conv_check(real'(k) / 4 + 1.0 / 64, -12.0, 0, 0, 1, "msb_err");
    end
    // RS compare, 12 LSB toward the MSB's side, inputs near +-256 (where the RS decision flips)
    for (int k = -30 * 4; k <= 30 * 4; k++) begin
      conv_check(256.0 + real'(k) / 4 + 1.0 / 64, 0, 12.0, 1, 1, "rs_err");
      conv_check(-256.0 + real'(k) / 4 + 1.0 / 64, 0, 12.0, 1, 1, "rs_err");
    end
    // random inputs and errors of either sign at both compares
    repeat (1000) conv_check(rnd(-528 * 64, 528 * 64), rnd(-12 * 64, 12 * 64), rnd(-12 * 64, 12 * 64), 0, 1, "rand_err");
    $display("errors injected: %0d conversions, %0d exact, worst |error| %0d", n_conv - n0, exact, max_abs_err);

    // ---- expected miss: 20 LSB at the MSB compare is beyond the 15.5-LSB redundancy.
    // vin 18, MSB seen at -2: D9 = 0, residue 274 after the step, 258 after RS, 3 left at the end:
    // code 527 against 529. It must be missed by 2, which shows the injection reaches the logic.
    convert(18.0, -20.0, 0.0, 1'b0, code);
    want = expected_code(18.0);
    expected_misses++;
    $display("expected miss: vin 18 with a 20-LSB MSB error gives %0d, ideal %0d", code, want);
    `CHECK(code == 527 && want == 529, $sformatf("20-LSB MSB error: code %0d, expected the miss 527 (ideal %0d)", code, want));

    // ---- reset in mid-conversion (between F6 and F7, off the edges), then a good conversion
    @(posedge track);
    vin_in = 100.25;
    repeat (6) @(negedge clk);
    #1.3ns rst_n = 1'b0;
    #0.1ns;
    n0 = count_unknown();
    unknown_outputs += n0;
    `CHECK(n0 == 0, "unknown outputs right after a mid-conversion reset");
    `CHECK(track === 1'b0 && eq === 1'b1 && ctl === CTL_START && dout === 10'd0 && eoc === 1'b0,
          "mid-conversion reset values (asynchronous)");
    repeat (3) @(posedge clk);
    #(T_CLK / 4) rst_n = 1'b1;
    n0 = nedge;
    conv_check(100.25, 0, 0, 0, 0, "after_reset");       // 612
    `CHECK(f0_edge == n0 + 1, "first falling edge after a mid-conversion release is F0");

    // ---- summary
    repeat (2) @(negedge clk);
    $display("checks = %0d", checks + failures);
    $display("conversions = %0d", n_conv);
    $display("expected_misses = %0d", expected_misses);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    // a completed run exits 0: its failures are a measured figure, judged by the row logic_bench
    $finish;
  end

  initial begin : watchdog
    #(2ms);
    $display("failures = %0d", failures + 1);
    $fatal(1, "sar_logic bench: time-out (a conversion never ended)");
  end

endmodule
