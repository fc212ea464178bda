// apacam_ctrl_cosim -- apacam_ctrl with one input vector and one output vector, for ngspice's
// d_cosim code model (Icarus through ivlng, or Verilator). Verilator's vlnggen reorders separate
// ports, so the controller is seen through exactly one input and one output vector; the same
// shape serves Icarus, so both simulators wire the same node lists.
//
// Timescale: d_cosim converts ngspice time into the Verilog simulator's time units, so the top
// module needs one; 1 ps precision resolves the 100 ps bridge edges.
//
// Vector bits:
//   din[0]      clk
//   din[1]      rst_n
//   din[2]      search_en
//   din[3]      write_en
//   din[19:4]   match[15:0]      (din[4] = match[0], ..., din[19] = match[15])
//
//   dout[0]     se
//   dout[1]     wstb
//   dout[17:2]  flags[15:0]      (dout[2] = flags[0], ..., dout[17] = flags[15])
//   dout[18]    hit
//   dout[22:19] addr[3:0]        (dout[19] = addr[0], ..., dout[22] = addr[3])
//
// that is din = {match, write_en, search_en, rst_n, clk} and dout = {addr, hit, flags, wstb, se}.
// d_cosim node lists take a vector MOST significant bit first (ivlng and the Verilator shim
// alike), so an instance lists din[19] ... din[0] and dout[22] ... dout[0]:
//   actrl [ m15 m14 ... m0 wen sen rstn clk ] [ a3 a2 a1 a0 hit f15 ... f0 wstb se ] ctrl
// Each vector must stay within 32 bits (the ivlng shim moves a port as one 32-bit word).

`timescale 1ns / 1ps

module apacam_ctrl_cosim (
    input  logic [19:0] din,
    output logic [22:0] dout
);

  apacam_ctrl u_ctrl (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .search_en(din[2]),
      .write_en (din[3]),
      .match    (din[19:4]),
      .se       (dout[0]),
      .wstb     (dout[1]),
      .flags    (dout[17:2]),
      .hit      (dout[18]),
      .addr     (dout[22:19])
  );

endmodule
