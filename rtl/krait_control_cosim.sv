// Vector wrapper of krait_control for the ngspice d_cosim Icarus shim.
`timescale 1ns / 1ps

module krait_control_cosim (
  input  logic [4:0]  in,      // {lo, hi, start, rst_n, clk}
  output logic [8:0]  status,  // {dly, fault, done, busy, sel_r, sel_s, pre, en}
  output logic [31:0] counts   // {count_r, count_s}
);

  // The shim passes one 32-bit vpi word a port, so the outputs are split
  // into two ports of 32 bits or less.
  krait_control control (
    .clk     (in[0]),
    .rst_n   (in[1]),
    .start   (in[2]),
    .hi      (in[3]),
    .lo      (in[4]),
    .en      (status[0]),
    .pre     (status[1]),
    .sel_s   (status[2]),
    .sel_r   (status[3]),
    .dly     (status[8:7]),
    .busy    (status[4]),
    .done    (status[5]),
    .fault   (status[6]),
    .count_s (counts[15:0]),
    .count_r (counts[31:16])
  );

endmodule
