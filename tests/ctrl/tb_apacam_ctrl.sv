// tb_apacam_ctrl -- short self-checking test of rtl/apacam_ctrl.sv (Icarus, iverilog -g2012).
//
// Around the controller sits a behavioural stand-in of the analog core (this file only): a 16x16
// store written while WSTB is high, and MATCH preset to all ones a little after SE rises, set to
// the true compare result ~3 ns later, and held while SE is low. The expected results come from
// a separate reference (the words this bench wrote, its own compare and lowest-index search), so
// a missing strobe (store not written) or a wrong encoder shows up as a flag or address error.
//
// Timing as the chip drives it: clock 10 ns, 50 % duty; search_en, write_en, KEY, WA and WD change
// 0.5 ns after each rising edge; a cycle runs from one rising edge to the next.
//
// Checked over ~250 cycles (fixed seed): SE and WSTB low in every high half; SE, WSTB high in the
// low half of exactly the right cycles (rise on the falling edge, fall on the rising edge, 5 ns
// wide, one pulse a cycle); flags, hit and addr after each search; 0 after a dropped search
// (write with search); held in idle and write cycles; reset from power-up and twice in the middle
// (once mid-pulse): every output 0 at once and after release until a search ends; no output X or
// Z at any time after the first release (counted). A line is printed per failed check only; the
// last line is "N passed, N failed" and the run ends through $fatal when anything failed.

`timescale 1ns / 1ps

module tb_apacam_ctrl;

  localparam real TCK = 10.0;       // 100 MHz
  localparam real T_IN = 0.5;       // inputs change this long after a rising edge
  localparam real T_PRESET = 0.3;   // core: MATCH preset after SE rises
  localparam real T_MATCH = 3.0;    // core: MATCH settled after SE rises
  localparam int  N_RANDOM = 150;   // random cycles after the directed ones
  localparam logic [15:0] BASE = 16'hA5C3;

  // --- DUT -------------------------------------------------------------------------------------
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;  // power-up: reset is asserted at 1 ns (a real negedge)
  logic        search_en = 1'b0, write_en = 1'b0;
  logic [15:0] match;
  logic        se, wstb, hit;
  logic [15:0] flags;
  logic [3:0]  addr;

  apacam_ctrl dut (
      .clk(clk), .rst_n(rst_n), .search_en(search_en), .write_en(write_en), .match(match),
      .se(se), .wstb(wstb), .flags(flags), .hit(hit), .addr(addr)
  );

  always #(TCK / 2) clk = ~clk;

  // --- core stand-in -----------------------------------------------------------------------------
  logic [15:0] key = '0, wd = '0;
  logic [3:0]  wa = '0;
  logic [15:0] core_store [16];

  initial begin
    for (int i = 0; i < 16; i++) core_store[i] = 16'h0000;
    match = '0;
  end

  always @(posedge wstb) core_store[wa] = wd;

  function automatic logic [15:0] core_compare(input logic [15:0] k);
    logic [15:0] m;
    for (int i = 0; i < 16; i++) m[i] = (core_store[i] == k);
    return m;
  endfunction

  always @(posedge se) begin
    #(T_PRESET) match = '1;
    #(T_MATCH - T_PRESET) match = core_compare(key);
  end

  // --- reference -------------------------------------------------------------------------------
  logic [15:0] ref_store [16];
  logic [15:0] exp_flags = '0;
  logic        exp_hit = 1'b0;
  logic [3:0]  exp_addr = '0;

  initial for (int i = 0; i < 16; i++) ref_store[i] = 16'h0000;

  function automatic logic [3:0] ref_lowest(input logic [15:0] f);
    int i;
    i = 0;
    while (i < 15 && !f[i]) i++;
    return f[i] ? 4'(i) : 4'd0;
  endfunction

  // --- bookkeeping -------------------------------------------------------------------------------
  int n_pass = 0, n_fail = 0, unknowns = 0, n_search = 0, n_multi = 0;
  bit released = 1'b0;  // set at the first reset release

  task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
      n_fail++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_outputs(input logic [15:0] f, input logic h, input logic [3:0] a,
                               input string when);
    check(flags === f && hit === h && addr === a,
          $sformatf("%s: flags %h hit %b addr %0d, expected %h %b %0d",
                    when, flags, hit, addr, f, h, a));
  endtask

  task automatic check_all_zero(input string when);
    check({se, wstb, flags, hit, addr} === '0,
          $sformatf("%s: outputs not 0 in reset (se %b wstb %b flags %h hit %b addr %h)",
                    when, se, wstb, flags, hit, addr));
  endtask

  // No output may ever be X or Z after the first reset release. The reduction XOR is X when any
  // bit is X or Z (Icarus 13's $isunknown returns 1 for a known concatenation, so it is not used).
  always @(se or wstb or flags or hit or addr)
    if (released && (^{se, wstb, flags, hit, addr}) === 1'bx) begin
      unknowns++;
      $display("FAIL %0.3f ns: unknown output (se %b wstb %b flags %h hit %b addr %h)",
               $realtime, se, wstb, flags, hit, addr);
    end

  // Strobe monitors: each rise on a falling clock edge (clk already low), each fall on a rising
  // edge, 5 ns wide unless reset cut it; rises counted per cycle.
  int se_rises = 0, wstb_rises = 0;
  realtime t_se_up = 0, t_wstb_up = 0;

  function automatic real fabs(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // The clock starts low and toggles every TCK/2: its falling edges are at whole multiples of TCK.
  function automatic bit at_falling_edge(input realtime t);
    real n;
    n = t / TCK;
    return fabs(n - $rtoi(n + 0.5)) < 1e-9;
  endfunction

  always @(posedge se) begin
    se_rises++;
    check(clk === 1'b0 && at_falling_edge($realtime), "SE rose outside a falling clock edge");
    t_se_up = $realtime;
  end
  always @(negedge se)
    if (rst_n) check(clk === 1'b1 && fabs($realtime - t_se_up - TCK / 2) < 1e-6,
                     $sformatf("SE fell %0.3f ns after rising, not on the rising clock edge",
                               $realtime - t_se_up));
  always @(posedge wstb) begin
    wstb_rises++;
    check(clk === 1'b0 && at_falling_edge($realtime), "WSTB rose outside a falling clock edge");
    t_wstb_up = $realtime;
  end
  always @(negedge wstb)
    if (rst_n) check(clk === 1'b1 && fabs($realtime - t_wstb_up - TCK / 2) < 1e-6,
                     $sformatf("WSTB fell %0.3f ns after rising, not on the rising clock edge",
                               $realtime - t_wstb_up));

  // --- one cycle -------------------------------------------------------------------------------
  // Called at T_IN after a rising edge; returns at T_IN after the next one, having checked the
  // cycle. rst_in: rst_n driven with the inputs. rst_drop: if >= 0, rst_n falls this long after
  // the inputs (asynchronous reset in the middle of the cycle).
  task automatic run_cycle(input logic s, input logic w, input logic [15:0] k,
                           input logic [3:0] a, input logic [15:0] d,
                           input logic rst_in = 1'b1, input real rst_drop = -1.0);
    bit reset_in_cycle, strobes_on, exp_se, exp_wr;
    string tag;
    tag = $sformatf("cycle s%b w%b key %h", s, w, k);
    search_en = s;
    write_en = w;
    key = k;
    wa = a;
    wd = d;
    if (rst_in && !rst_n) released = 1'b1;
    rst_n = rst_in;
    se_rises = 0;
    wstb_rises = 0;
    reset_in_cycle = !rst_in || rst_drop >= 0.0;
    strobes_on = rst_in && !(rst_drop >= 0.0 && rst_drop < TCK / 2 - T_IN);
    exp_se = strobes_on && s && !w;
    exp_wr = strobes_on && w;

    if (rst_drop >= 0.0) fork
      begin
        #(rst_drop) rst_n = 1'b0;
      end
    join_none

    // middle of the high half: no strobe; results held (or 0 in reset)
    #(TCK / 4 - T_IN);
    check(se === 1'b0 && wstb === 1'b0, {tag, ": strobe in the high half"});
    if (rst_n) check_outputs(exp_flags, exp_hit, exp_addr, {tag, ": hold, high half"});
    else check_all_zero({tag, ": high half"});

    // middle of the low half: the strobes of this cycle; results still held
    #(TCK / 2);
    if (rst_n) begin
      check(se === exp_se, $sformatf("%s: SE %b in the low half, expected %b", tag, se, exp_se));
      check(wstb === exp_wr,
            $sformatf("%s: WSTB %b in the low half, expected %b", tag, wstb, exp_wr));
      check_outputs(exp_flags, exp_hit, exp_addr, {tag, ": hold, low half"});
    end else begin
      check_all_zero({tag, ": low half"});
    end

    // end of the cycle: the capture edge
    @(posedge clk);
    #(T_IN);
    check(se_rises == int'(exp_se), $sformatf("%s: %0d SE pulses, expected %0d",
                                              tag, se_rises, exp_se));
    check(wstb_rises == int'(exp_wr), $sformatf("%s: %0d WSTB pulses, expected %0d",
                                                tag, wstb_rises, exp_wr));
    if (reset_in_cycle) begin
      exp_flags = '0;
      exp_hit = 1'b0;
      exp_addr = '0;
      check_all_zero({tag, ": after the edge"});
    end else begin
      if (w) ref_store[a] = d;
      if (s && !w) begin
        for (int i = 0; i < 16; i++) exp_flags[i] = (ref_store[i] == k);
        exp_hit = |exp_flags;
        exp_addr = ref_lowest(exp_flags);
        n_search++;
        if ($countones(exp_flags) > 1) n_multi++;
      end else if (s && w) begin
        exp_flags = '0;
        exp_hit = 1'b0;
        exp_addr = '0;
      end
      check_outputs(exp_flags, exp_hit, exp_addr, {tag, ": after the edge"});
    end
  endtask

  // An asynchronous reset in the middle of a cycle, checked at once.
  always @(negedge rst_n) begin
    #0.01;
    check_all_zero("just after rst_n fell");
  end

  task automatic idle(input int n = 1);
    repeat (n) run_cycle(1'b0, 1'b0, key, wa, wd);
  endtask
  task automatic write(input logic [3:0] a, input logic [15:0] d);
    run_cycle(1'b0, 1'b1, key, a, d);
  endtask
  task automatic search(input logic [15:0] k);
    run_cycle(1'b1, 1'b0, k, wa, wd);
  endtask

  // --- stimulus ----------------------------------------------------------------------------------
  integer seed = 20261224;  // fixed seed: the same run every time
  int r;
  logic [15:0] rk, rd;
  logic [3:0] ra;
  logic rs, rw;

  initial begin
    // Power-up: outputs unknown, then reset asserted at 1 ns, asynchronously.
    #1.0 rst_n = 1'b0;
    #0.1 check_all_zero("power-up reset");
    @(posedge clk);
    #(T_IN);
    // Reset held for three cycles with requests on the pins: nothing may move.
    run_cycle(1'b1, 1'b0, BASE, 4'd0, 16'h0, 1'b0);
    run_cycle(1'b0, 1'b1, BASE, 4'd1, 16'h1, 1'b0);
    run_cycle(1'b1, 1'b1, BASE, 4'd2, 16'h2, 1'b0);
    // Release; every output stays 0 through idle and write cycles until a search ends.
    idle(2);
    for (int i = 0; i < 16; i++) write(4'(i), BASE ^ (16'd1 << i));
    idle();
    // The base key: 16 one-bit misses.
    search(BASE);
    // Each word alone.
    for (int i = 0; i < 16; i++) search(BASE ^ (16'd1 << i));
    idle(3);  // hold
    // Write with search: the write is done, the search dropped, the results cleared.
    search(BASE ^ 16'h0020);
    run_cycle(1'b1, 1'b1, BASE ^ 16'h0020, 4'd5, 16'h1234);
    idle();
    search(16'h1234);  // the word written in the dropped cycle
    search(BASE ^ 16'h0020);  // its old content is gone
    // Back-to-back searches and writes.
    search(BASE ^ 16'h0001);
    write(4'd7, 16'hFFFF);
    search(16'hFFFF);
    write(4'd9, 16'h0000);
    write(4'd10, 16'h0000);
    search(16'h0000);
    // All words equal, then a pair equal: the lowest match wins.
    for (int i = 0; i < 16; i++) write(4'(i), 16'h3C3C);
    search(16'h3C3C);
    for (int i = 0; i < 16; i++) write(4'(i), BASE ^ (16'd1 << i));
    write(4'd3, 16'h5A5A);
    write(4'd12, 16'h5A5A);
    search(16'h5A5A);
    idle();
    // Reset in the middle of a search, while SE is high: SE and the results drop at once.
    run_cycle(1'b1, 1'b0, 16'h5A5A, wa, wd, 1'b1, 6.5);
    run_cycle(1'b1, 1'b0, 16'h5A5A, wa, wd, 1'b0);
    run_cycle(1'b0, 1'b1, 16'h5A5A, 4'd0, 16'hDEAD, 1'b0);  // no write in reset
    idle();
    write(4'd1, 16'hBEEF);
    search(16'hDEAD);  // must miss: the write in reset did not happen
    search(16'hBEEF);
    // Random phase: searches, writes, write with search, idle, with keys often stored words.
    for (int c = 0; c < N_RANDOM; c++) begin
      r = $unsigned($random(seed)) % 100;
      rs = (r < 35) || (r >= 85);         // 35 % search, 15 % write with search
      rw = (r >= 60);                     // 25 % write, 25 % idle
      ra = 4'($unsigned($random(seed)));
      r = $unsigned($random(seed)) % 10;
      if (r < 5) rd = ref_store[4'($unsigned($random(seed)))];  // duplicates: several matches
      else rd = 16'($random(seed));
      r = $unsigned($random(seed)) % 10;
      rk = ref_store[4'($unsigned($random(seed)))];
      if (r >= 8) rk = 16'($random(seed));                             // 20 % any key
      else if (r >= 6) rk = rk ^ (16'd1 << ($unsigned($random(seed)) % 16));  // 20 % one-bit miss
      // else 60 % a stored word
      if (c == 80) begin
        // Reset in the high half of a search cycle: no SE at all in it.
        run_cycle(1'b1, 1'b0, rk, ra, rd, 1'b1, 1.5);
        run_cycle(rs, rw, rk, ra, rd, 1'b0);
      end else begin
        run_cycle(rs, rw, rk, ra, rd);
      end
    end
    idle(2);

    check(unknowns == 0, $sformatf("%0d unknown outputs after reset release", unknowns));
    check(n_search >= 40 && n_multi >= 5,
          $sformatf("too few searches (%0d) or multiple matches (%0d) to judge", n_search,
                    n_multi));
    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1);
    $finish(0);
  end

  // A hang must fail, not pass: a limit by count of cycles.
  initial begin
    repeat (400) @(posedge clk);
    $display("FAIL: bench did not finish in 400 cycles");
    $display("%0d passed, %0d failed", n_pass, n_fail + 1);
    $fatal(1);
  end

endmodule
