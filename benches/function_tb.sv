// ----------------------------------------------------------------------------
// function_tb.sv  chip side of the function bench (d_cosim, Icarus)
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module function_tb #(
    parameter int PART = -1
) (
    input  logic [16:0] din,
    output logic [21:0] dout_a,
    output logic [15:0] dout_b
);
  localparam logic [15:0] BASE = 16'hA5C3;
  localparam int NPARTS = 6;
  function automatic int cut(int p);  // first operation of part p; cut(NPARTS) ends the pattern
    case (p)
      0: return 0;   1: return 20;  2: return 28;  3: return 38;
      4: return 58;  5: return 76;  default: return 83;
    endcase
  endfunction
  localparam real TPIN = 0.3;  // the chip changes its pins this long after a rising edge (ns)

  logic clk;
  logic [15:0] match;
  assign clk   = din[0];
  assign match = din[16:1];

  logic rst_n = 1'b0, search_en = 1'b0, write_en = 1'b0;
  // Every pin starts at 0, as the bridges show it before the first event: d_cosim passes an
  // output to the analog side only when it changes, so a key that started at BASE stayed 0 V at
  // the core's pins until it changed (design notes 7).
  logic [15:0] key = 16'h0000, wd = 16'h0000;
  logic [3:0]  wa = 4'h0;
  logic se, wstb, hit;
  logic [15:0] flags;
  logic [3:0]  addr;

  apacam_ctrl u_ctrl (
      .clk(clk), .rst_n(rst_n), .search_en(search_en), .write_en(write_en), .match(match),
      .se(se), .wstb(wstb), .flags(flags), .hit(hit), .addr(addr)
  );

  // Two output vectors, each at most 32 bits: with one 38-bit vector the Icarus bridge
  // stalled the transient at its first step.
  assign dout_a = {wd, wa, wstb, se};
  assign dout_b = key;

  // ---- the program: one operation a cycle ------------------------------------------------
  // A: 16 one-bit-off words, the base key, each word, an idle cycle, a dropped search.
  // B: all words equal, one miss among 15 matches and the reverse.
  // C: pairs equal. A part (PART >= 0) is a slice cut where a run of writes has ended; it
  // starts with a reset cycle, the array as the slices before it left it.
  typedef enum logic [2:0] {IDLE, RESET, WRITE, SEARCH, BOTH} op_t;
  localparam int NOPS = 96;
  op_t         all_kind [NOPS];
  logic [3:0]  all_addr [NOPS];
  logic [15:0] all_data [NOPS];
  int nall = 0;
  // the operations that this run drives (the whole pattern, or one part)
  op_t         op_kind [NOPS];
  logic [3:0]  op_addr [NOPS];
  logic [15:0] op_data [NOPS];
  int nops = 0;
  logic [15:0] mem [16];   // the behavioural CAM: what the array holds

  function automatic void add(op_t k, logic [3:0] a, logic [15:0] d);
    all_kind[nall] = k; all_addr[nall] = a; all_data[nall] = d; nall++;
  endfunction

  function automatic void take(op_t k, logic [3:0] a, logic [15:0] d);
    op_kind[nops] = k; op_addr[nops] = a; op_data[nops] = d; nops++;
  endfunction

  function automatic logic [15:0] pair_value(int k);
    return BASE ^ (16'h1111 * (k + 1)) ^ 16'h8000;
  endfunction

  initial begin
    logic [3:0] order [16];
    for (int i = 0; i < 8; i++) begin
      order[2*i]     = 4'(i);
      order[2*i + 1] = 4'(15 - i);
    end
    add(RESET, 0, 0); add(RESET, 0, 0); add(IDLE, 0, 0);
    // A
    for (int i = 0; i < 16; i++) add(WRITE, order[i], BASE ^ (16'h1 << order[i]));
    add(SEARCH, 0, BASE);
    for (int a = 0; a < 16; a++) add(SEARCH, 0, BASE ^ (16'h1 << a));
    add(IDLE, 0, 0);
    add(BOTH, 4'd5, BASE ^ (16'h1 << 5));
    // B
    for (int i = 0; i < 16; i++) add(WRITE, order[i], ~BASE);
    add(SEARCH, 0, ~BASE);
    add(WRITE, 4'd7, ~BASE ^ 16'h0008);
    add(SEARCH, 0, ~BASE);
    add(SEARCH, 0, ~BASE ^ 16'h0008);
    // C
    for (int i = 0; i < 16; i++) add(WRITE, order[i], pair_value(order[i] / 2));
    for (int k = 0; k < 8; k++) add(SEARCH, 0, pair_value(k));
    add(IDLE, 0, 0);
    if (nall != cut(NPARTS)) $fatal(1, "function_tb: pattern has %0d operations, the cuts end at %0d",
                                    nall, cut(NPARTS));
    // this run's operations, and the array as the operations before them left it
    if (PART < 0) begin
      for (int i = 0; i < nall; i++) take(all_kind[i], all_addr[i], all_data[i]);
    end else begin
      if (PART >= NPARTS) $fatal(1, "function_tb: no part %0d", PART);
      for (int i = 0; i < cut(PART); i++)
        if (all_kind[i] == WRITE || all_kind[i] == BOTH) mem[all_addr[i]] = all_data[i];
      if (PART > 0) take(RESET, 0, 0);
      for (int i = cut(PART); i < cut(PART + 1); i++) take(all_kind[i], all_addr[i], all_data[i]);
    end
    dump_ic();
  end

  // standalone run with +icfile=PATH: write the array's starting state as a .ic line for the
  // core's cells (Q = the stored bit) and stop; a part with nothing written yet writes none
  task automatic dump_ic();
    string path;
    int fd;
    bit first = 1'b1;
    string lead, hi, lo;
    int nsearch;
    if (!$value$plusargs("icfile=%s", path)) return;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "function_tb: cannot write %s", path);
    $fdisplay(fd, "* GENERATED by benches/function_tb.sv (PART=%0d, +icfile): the array at the part's start", PART);
    for (int w = 0; w < 16; w++)
      for (int b = 0; b < 16; b++) begin
        if (mem[w][b] === 1'bx) continue;
        lead = first ? ".ic" : "+";
        hi = "{vdd}";
        lo = "0";
        if (!mem[w][b]) begin hi = "0"; lo = "{vdd}"; end
        $fdisplay(fd, "%0s v(xcore.xrow%0d.xc%0d_q)=%0s v(xcore.xrow%0d.xc%0d_qb)=%0s",
                  lead, w, b, hi, w, b, lo);
        first = 1'b0;
      end
    $fclose(fd);
    if ($value$plusargs("endfile=%s", path)) dump_end(path);
    dump_expect();
    nsearch = 0;
    for (int i = 0; i < nops; i++) if (op_kind[i] == SEARCH) nsearch++;
    $display("part_cycles = %0d", nops);
    $display("part_searches = %0d", nsearch);
    $finish;
  endtask

  // each accepted search of this run in order: the flags it must give ("part_expect_K = N",
  // bit w of N for word w), by which the margin is signed, and its key ("part_key_K = N")
  task automatic dump_expect();
    logic [15:0] now [16];
    logic [15:0] f;
    int k = 0;
    for (int w = 0; w < 16; w++) now[w] = mem[w];
    for (int i = 0; i < nops; i++) begin
      if (op_kind[i] == WRITE || op_kind[i] == BOTH) now[op_addr[i]] = op_data[i];
      if (op_kind[i] == SEARCH) begin
        for (int w = 0; w < 16; w++) f[w] = (now[w] === op_data[i]);
        k++;
        $display("part_expect_%0d = %0d", k, f);
        $display("part_key_%0d = %0d", k, op_data[i]);
      end
    end
  endtask

  // with +endfile=PATH: the array as this run's operations leave it, one line a cell,
  // "word bit value" (the run's writes, and the writes of dropped searches, applied to mem); a
  // cell never written is left out. scripts/function_run.py compares the cells' Q at the part's
  // end with it, so a write that failed inside a part counts even when no later search of the
  // same part would see it.
  task automatic dump_end(string path);
    logic [15:0] fin [16];
    int fd;
    for (int w = 0; w < 16; w++) fin[w] = mem[w];
    for (int i = 0; i < nops; i++)
      if (op_kind[i] == WRITE || op_kind[i] == BOTH) fin[op_addr[i]] = op_data[i];
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "function_tb: cannot write %s", path);
    for (int w = 0; w < 16; w++)
      for (int b = 0; b < 16; b++)
        if (fin[w][b] !== 1'bx) $fdisplay(fd, "%0d %0d %0d", w, b, fin[w][b]);
    $fclose(fd);
  endtask

  // ---- behavioural reference of the CAM and the controller's result registers ------------
  logic [15:0] exp_flags = '0;
  logic        exp_hit = 1'b0;
  logic [3:0]  exp_addr = '0;
  int errors = 0, searches = 0, cycle = 0;
  op_t last = IDLE;
  logic [15:0] last_key = '0;

  function automatic int ones(logic [15:0] v);
    int n = 0;
    for (int i = 0; i < 16; i++) if (v[i] !== 1'b0) n++;  // an unknown bit counts as wrong
    return n;
  endfunction

  always @(posedge clk) begin
    // the edge that ends cycle `cycle-1` has just captured its result: check it
    if (cycle > 0) #(TPIN / 2) begin
      case (last)
        RESET: begin exp_flags = '0; exp_hit = 1'b0; exp_addr = '0; end
        BOTH:  begin exp_flags = '0; exp_hit = 1'b0; exp_addr = '0; end
        SEARCH: begin
          logic [15:0] f;
          for (int w = 0; w < 16; w++) f[w] = (mem[w] === last_key);
          exp_flags = f;
          exp_hit = |f;
          exp_addr = '0;
          for (int w = 15; w >= 0; w--) if (f[w]) exp_addr = 4'(w);
          searches++;
        end
        default: ;  // idle and write cycles: the registers hold
      endcase
      if (last != RESET) begin
        int e;
        e = ones(flags ^ exp_flags) + ones({3'b000, hit ^ exp_hit}) + ones({12'h000, addr ^ exp_addr});
        if (e != 0)
          $display("function_tb: cycle %0d (%s): flags %h hit %b addr %h, expected %h %b %h",
                   cycle - 1, last.name(), flags, hit, addr, exp_flags, exp_hit, exp_addr);
        errors += e;
      end
    end
    // drive the next cycle's pins just after the edge
    #(TPIN / 2);
    if (cycle < nops) begin
      last = op_kind[cycle];
      rst_n = (op_kind[cycle] != RESET);
      search_en = (op_kind[cycle] == SEARCH) || (op_kind[cycle] == BOTH);
      write_en = (op_kind[cycle] == WRITE) || (op_kind[cycle] == BOTH);
      if (op_kind[cycle] == SEARCH) begin key = op_data[cycle]; last_key = op_data[cycle]; end
      if (op_kind[cycle] == WRITE || op_kind[cycle] == BOTH) begin
        wa = op_addr[cycle]; wd = op_data[cycle]; mem[op_addr[cycle]] = op_data[cycle];
      end
    end else begin
      last = IDLE; search_en = 1'b0; write_en = 1'b0;
    end
    if (cycle == nops) begin
      $display("errors = %0d", errors);
      $display("searches = %0d", searches);
      $display("cycles = %0d", nops);
      $fflush();
    end
    cycle++;
  end
endmodule
