// ascr2r logic reset test

`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic [9:0] code;
  logic comp;
  logic [6:0] d, dn, u, un;
  logic [5:0] trim;
  logic swap, connect, comp_clk, done;
  int unknown = 0;
  int checks = 0;

  ascr2r_logic dut (.*);

  always #100 clk = ~clk;

  // Count unknown output bits
  task automatic check(string when);
    logic [37:0] outputs;
    outputs = {d, dn, u, un, trim, swap, connect, comp_clk, done};
    checks++;
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
      if ($isunknown(outputs[bit_index])) unknown++;
    end
    $display("%s: outputs %b", when, outputs);
  endtask

  initial begin
    // Assert reset with unknown inputs
    rst_n = 1'b0;
    code  = 'x;
    comp  = 1'bx;
    #1 check("reset asserted, before any clock");
    repeat (3) @(posedge clk);
    #1 check("reset held over three clocks");

    // Release reset with known inputs
    code = 10'd341;
    comp = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check("four clocks after release");

    // Reassert reset while running
    #37 rst_n = 1'b0;
    #1 check("reset reasserted between clocks");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
