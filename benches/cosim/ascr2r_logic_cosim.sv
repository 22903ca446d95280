// ascr2r logic for d_cosim

`timescale 1ns / 1ps

// Split the outputs into two ports
// The Icarus shim of d_cosim holds each port in one 32-bit word and hangs on a wider one. It
// lists the ports one after the other, so ngspice still sees {d, dn, u, un, trim, swap,
// connect, comp_clk, done} as one 38-bit vector.
module ascr2r_logic_cosim (
    input  logic [12:0] inputs,
    output logic [27:0] drives,
    output logic [9:0]  controls
);

  logic [6:0] d, dn, u, un;
  logic [5:0] trim;
  logic swap, connect, comp_clk, done;

  ascr2r_logic logic_core (
      .clk     (inputs[12]),
      .rst_n   (inputs[11]),
      .code    (inputs[10:1]),
      .comp    (inputs[0]),
      .d       (d),
      .dn      (dn),
      .u       (u),
      .un      (un),
      .trim    (trim),
      .swap    (swap),
      .connect (connect),
      .comp_clk(comp_clk),
      .done    (done)
  );

  assign drives   = {d, dn, u, un};
  assign controls = {trim, swap, connect, comp_clk, done};

endmodule
