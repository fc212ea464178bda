// apacam_ctrl -- search controller of the apacam 16x16 binary NOR CAM macro.
//
// Hand-written, synthesisable SystemVerilog (Yosys read_slang, OpenROAD; Icarus -g2012).
// No delays and no initial blocks: every state element has the asynchronous reset.
//
// Timing (100 MHz, 10 ns cycle, 50 % duty). Cycle k runs from rising edge k to rising edge k+1.
// The chip presents search_en, write_en, KEY, WA and WD for cycle k just after rising edge k
// (KEY, WA and WD go straight to the analog core, not through here):
//
//   clk        __/~~~~~~~~~\_________/~~~~~~~~~\____
//   search_en  ==X== cycle k =======================X== cycle k+1
//   SE         _____________/~~~~~~~~~~~~~~~~~~~\___   falling edge k (launch) to rising edge k+1
//   MATCH      ===== held ======X 1 X== result ======  preset after SE rises; settled ~3.5 ns
//                                                      after the falling edge; held to the next SE
//   flags      ===================================X==  captured at rising edge k+1
//
// - Search: search_en high and write_en low in cycle k: SE is high for the low half of cycle k;
//   rising edge k+1 captures match into flags, hit = |match, addr = lowest set match bit.
// - Write: write_en high in cycle k: WSTB is high for the low half of cycle k.
// - Both high: the write is done, the search is dropped (no SE), and the edge ending the cycle
//   clears flags, hit and addr.
// - Otherwise the result registers hold.
// - rst_n low (asynchronous): every output 0 at once, and they stay 0 after release until a
//   search ends.
//
// SE and WSTB are clock-gated strobes, built as the standard integrated clock gate with the
// phases swapped: an enable latch that is transparent while clk is high and holds while clk is
// low, ANDed with ~clk. The latch output can only move while clk is high, that is while ~clk
// already holds the AND gate's output low, so a late or slow enable (the pins change just
// after the rising edge) can never make a runt pulse on SE or WSTB; the strobe edges are the
// clock's own edges. A flop in place of the latch would change at the rising edge together
// with ~clk falling and race it (a glitch on SE would start a search in the analog core).
// Each latch has the asynchronous reset so that a strobe stays low through reset and through
// the rest of a low half in which reset is released. Yosys's read_verilog -sv maps these latches
// onto sg13g2_dlhrq_1 (latch with reset); read_slang (Yosys 0.69) instead folds the reset into
// the latch gate (sg13g2_dlhq_1, GATE = clk | ~rst_n, D = req & rst_n), which is the same while
// rst_n is steady but can pass a request when rst_n is released in a low half: the chip
// releases rst_n just after a rising edge, like its other pins.

// The module has no delays; the timescale only keeps every file of a simulation on the same
// units whatever the compile order (Icarus warns when some modules have one and some not).
`timescale 1ns / 1ps

module apacam_ctrl (
    input  logic        clk,        // 100 MHz bench clock, 50 % duty
    input  logic        rst_n,      // asynchronous, active low
    input  logic        search_en,  // search in this cycle (set just after the rising edge)
    input  logic        write_en,   // write in this cycle (set just after the rising edge)
    input  logic [15:0] match,      // MATCH[15:0] from the core, valid ~3.5 ns after SE rises
    output logic        se,         // search enable to the core: low half of a search cycle
    output logic        wstb,       // write strobe to the core: low half of a write cycle
    output logic [15:0] flags,      // registered match flags of the last search
    output logic        hit,        // registered: any flag set
    output logic [3:0]  addr        // registered: index of the lowest set flag (0 if none)
);

  // Decode the cycle's request before the enable latches, as an ICG does, so that each strobe
  // is one latch and one AND: write wins over search.
  logic se_req, wr_req, drop_req;
  assign se_req   = search_en & ~write_en;  // accepted search
  assign wr_req   = write_en;               // write, with or without a search
  assign drop_req = search_en &  write_en;  // search dropped for the write

  // Enable latches: transparent while clk is high, hold through the low half (the strobe).
  // Their asynchronous reset keeps SE and WSTB low during reset, also at power-up, before the
  // first high phase has loaded them (sg13g2_dlhrq_1 has this reset). drop_l is not a clock
  // gate: it tells the result registers at the end of the cycle that a search was dropped.
  logic se_l, wr_l, drop_l;
  always_latch begin
    if (!rst_n) begin
      se_l   <= 1'b0;
      wr_l   <= 1'b0;
      drop_l <= 1'b0;
    end else if (clk) begin
      se_l   <= se_req;
      wr_l   <= wr_req;
      drop_l <= drop_req;
    end
  end

  // Glitch-free strobes for the low half of the cycle (see the header).
  assign se   = se_l & ~clk;
  assign wstb = wr_l & ~clk;

  // Priority encoder: index of the LOWEST set bit, 0 when none is set (hit tells them apart).
  // The loop runs from the top down so that a lower set bit overrides a higher one. MATCH
  // settles ~3.5 ns after the falling edge; this path has the remaining >= 1.5 ns at slow.
  // (Written so that Yosys's read_verilog -sv reads it as well as read_slang.)
  function automatic logic [3:0] lowest_set(input logic [15:0] m);
    lowest_set = 4'd0;
    for (int i = 15; i >= 0; i--) begin
      if (m[i]) lowest_set = i[3:0];
    end
  endfunction

  // Result registers. They load only at the edge that ends an accepted search and clear at the
  // edge that ends a dropped one; otherwise they hold. se_l and drop_l are the latched requests
  // of the cycle now ending: they are steady through the low half and change only after this
  // edge, when the pins have changed and the reopened latch has passed them (the hold margin). MATCH holds through this edge and the
  // following precharge half (the core presets it only after the next SE rises), so the
  // minimum input delay on match is a half cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flags <= '0;
      hit   <= 1'b0;
      addr  <= '0;
    end else if (se_l) begin
      flags <= match;
      hit   <= |match;
      addr  <= lowest_set(match);
    end else if (drop_l) begin
      flags <= '0;
      hit   <= 1'b0;
      addr  <= '0;
    end
  end

endmodule
