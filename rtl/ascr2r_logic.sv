// ascr2r control logic

`timescale 1ns / 1ps

module ascr2r_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    input  logic       comp,
    output logic [9:0] d,
    output logic [9:0] dn,
    output logic [5:0] trim,
    output logic       swap,
    output logic       connect,
    output logic       comp_clk,
    output logic       done
);

  localparam logic [9:0] MIDSCALE_CODE = 10'd512;
  localparam logic [5:0] MIDSCALE_TRIM = 6'd32;

  // Hold midscale until done
  logic [9:0] next_code;
  assign next_code = done ? code : MIDSCALE_CODE;

  // Register D and DN on the same edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d  <= MIDSCALE_CODE;
      dn <= ~MIDSCALE_CODE;
    end else begin
      d  <= next_code;
      dn <= ~next_code;
    end
  end

  // Trim and comparator controls
  // The search that drives these is not built yet, so the trim stays at midscale and the switches stay open.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim     <= MIDSCALE_TRIM;
      swap     <= 1'b0;
      connect  <= 1'b0;
      comp_clk <= 1'b0;
      done     <= 1'b0;
    end else begin
      trim     <= MIDSCALE_TRIM;
      swap     <= 1'b0;
      connect  <= 1'b0;
      comp_clk <= 1'b0;
      done     <= 1'b1;
    end
  end

endmodule
