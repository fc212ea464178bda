// Short test of the function bench's checker (benches/function_tb.sv), in Icarus alone.
// A behavioural core answers the bench's pins: it stores a word while WSTB is high, presets
// MATCH 0.3 ns after SE rises and gives the compare result 2 ns after.
//   FAULT = 0: a correct core: 0 errors over 28 searches.
//   FAULT = 1: word 3's MATCH stuck at 0: the pattern makes this wrong in 5 checked cycles, 8 bits
//              in all (search of word 3: flag, hit and the two set address bits; word 3's flag in
//              the all-equal search, the idle hold after it, the one-miss search and the pair
//              search of words 2 and 3): errors must be exactly 8.
//   FAULT = 2: word 0's MATCH unknown (a garbled input): every checked cycle after the first
//              search counts it, so errors must be above 0.
//   PART = 0..5 (with FAULT = 0): one part of the split run, the behavioural core loaded with the
//              array's state at the part's start: 0 errors, and the part's own share of the 28
//              searches (1, 8, 8, 3, 2, 6).
// Prints "N passed, N failed" and exits non-zero on a failure.
`timescale 1ns / 1ps
module tb_function_tb;
  parameter int FAULT = 0;
  parameter int PART = -1;
  function automatic int share(int p);  // searches that each part compares
    case (p)
      0: return 1;  1: return 8;  2: return 8;  3: return 3;  4: return 2;  5: return 6;
      default: return 28;
    endcase
  endfunction
  logic clk = 1'b0;
  always #5 clk = ~clk;
  logic [15:0] match = '1;
  logic [21:0] dout_a;
  logic [15:0] dout_b;
  function_tb #(.PART(PART)) dut (.din({match, clk}), .dout_a(dout_a), .dout_b(dout_b));
  wire se = dout_a[0], wstb = dout_a[1];
  wire [3:0] wa = dout_a[5:2];
  wire [15:0] wd = dout_a[21:6];
  wire [15:0] key = dout_b;
  logic [15:0] store [16];
  always @(posedge wstb) #1 store[wa] = wd;
  initial #1 for (int w = 0; w < 16; w++) store[w] = dut.mem[w];  // the part's starting array
  always @(posedge se) begin
    #0.3 match = '1;
    #1.7 for (int w = 0; w < 16; w++) match[w] = (store[w] === key) && !(FAULT == 1 && w == 3);
  end
  int passed = 0, failed = 0;
  initial begin
    if (FAULT == 2) force match[0] = 1'bx;
    wait (dut.cycle == dut.nops + 1);
    #1;
    if (dut.searches == share(PART)) passed++;
    else begin failed++; $display("FAIL: searches %0d, expected %0d", dut.searches, share(PART)); end
    case (FAULT)
      0: if (dut.errors == 0) passed++; else begin failed++; $display("FAIL: errors %0d, expected 0", dut.errors); end
      1: if (dut.errors == 8) passed++; else begin failed++; $display("FAIL: errors %0d, expected 8", dut.errors); end
      default: if (dut.errors > 0) passed++; else begin failed++; $display("FAIL: an unknown MATCH was not counted"); end
    endcase
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "function_tb checker test failed (FAULT=%0d, PART=%0d)", FAULT, PART);
    $finish;
  end
endmodule
