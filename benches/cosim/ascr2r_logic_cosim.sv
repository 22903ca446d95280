// ascr2r logic for d_cosim

`timescale 1ns / 1ps

module ascr2r_logic_cosim (
    input  logic [12:0] inputs,
    output logic [29:0] outputs
);

  logic [9:0] d, dn;
  logic [5:0] trim;
  logic swap, connect, comp_clk, done;

  ascr2r_logic logic_core (
      .clk     (inputs[12]),
      .rst_n   (inputs[11]),
      .code    (inputs[10:1]),
      .comp    (inputs[0]),
      .d       (d),
      .dn      (dn),
      .trim    (trim),
      .swap    (swap),
      .connect (connect),
      .comp_clk(comp_clk),
      .done    (done)
  );

  assign outputs = {d, dn, trim, swap, connect, comp_clk, done};

endmodule
