// ascr2r control logic

`timescale 1ns / 1ps

module ascr2r_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code,
    input  logic       comp,
    output logic [6:0] d,
    output logic [6:0] dn,
    output logic [6:0] u,
    output logic [6:0] un,
    output logic [5:0] trim,
    output logic       swap,
    output logic       connect,
    output logic       comp_clk,
    output logic       done
);

  localparam logic [9:0] CODE_ABOVE = 10'd512;
  localparam logic [9:0] CODE_BELOW = 10'd511;
  localparam logic [5:0] MIDSCALE_TRIM = 6'd32;
  localparam logic [4:0] FIRST_TRIAL = 5'b10000;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    STROBE,
    DECIDE,
    FINISHED
  } state_t;

  // Synchronise the release of reset
  // RST_N clears every register at once, but its release reaches them two clocks later and
  // on a clock edge, so it may rise at any time without a recovery violation.
  logic [1:0] reset_sync;
  logic run_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign run_n = reset_sync[1];

  state_t state;
  logic [4:0] trial;
  logic [2:0] bit_index;
  logic [4:0] first_result;
  logic second_search;

  // Decide and search
  // The comparator reads OUTP above OUTM as 1 when the inputs are straight, and as 0 when
  // SWAP exchanges them, so the decision is COMP XOR SWAP in both searches.
  logic decision;
  logic [4:0] kept;
  assign decision = comp ^ swap;
  assign kept = decision ? (trial & ~(5'd1 << bit_index)) : trial;

  // Force the midscale codes until done
  // Code 511 goes out on the edge that exchanges the comparator inputs.
  logic starting_second;
  logic [9:0] next_code;
  assign starting_second = (state == DECIDE) && (bit_index == 3'd0) && !second_search;
  always_comb begin
    if (done) next_code = code;
    else if (second_search || starting_second) next_code = CODE_BELOW;
    else next_code = CODE_ABOVE;
  end

  // Decode CODE[9:7] into seven thermometer lines
  // Line j is high when the three MSBs exceed j, so code 512 gives 0001111.
  function automatic logic [6:0] thermometer(logic [2:0] count);
    logic [6:0] lines;
    for (int line = 0; line < 7; line++) lines[line] = 32'(count) > line;
    return lines;
  endfunction

  localparam logic [6:0] UNARY_ABOVE = thermometer(CODE_ABOVE[9:7]);

  // Register D, DN, U and UN on the same edge
  logic [6:0] next_unary;
  assign next_unary = thermometer(next_code[9:7]);
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      d  <= CODE_ABOVE[6:0];
      dn <= ~CODE_ABOVE[6:0];
      u  <= UNARY_ABOVE;
      un <= ~UNARY_ABOVE;
    end else begin
      d  <= next_code[6:0];
      dn <= ~next_code[6:0];
      u  <= next_unary;
      un <= ~next_unary;
    end
  end

  // Run the two searches and load the midpoint
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state         <= START;
      trial         <= FIRST_TRIAL;
      bit_index     <= 3'd4;
      first_result  <= 5'd0;
      second_search <= 1'b0;
      trim          <= MIDSCALE_TRIM;
      swap          <= 1'b0;
      connect       <= 1'b0;
      comp_clk      <= 1'b0;
      done          <= 1'b0;
    end else begin
      case (state)
        START: begin
          connect <= 1'b1;
          trial   <= FIRST_TRIAL;
          trim    <= {FIRST_TRIAL, 1'b0};
          state   <= SETTLE;
        end

        SETTLE: state <= STROBE;

        STROBE: begin
          comp_clk <= 1'b1;
          state    <= DECIDE;
        end

        DECIDE: begin
          comp_clk <= 1'b0;
          if (bit_index != 3'd0) begin
            trial     <= kept | (5'd1 << (bit_index - 3'd1));
            trim      <= {kept | (5'd1 << (bit_index - 3'd1)), 1'b0};
            bit_index <= bit_index - 3'd1;
            state     <= STROBE;
          end else if (!second_search) begin
            first_result  <= kept;
            second_search <= 1'b1;
            swap          <= 1'b1;
            trial         <= FIRST_TRIAL;
            trim          <= {FIRST_TRIAL, 1'b0};
            bit_index     <= 3'd4;
            state         <= SETTLE;
          end else begin
            trim          <= {1'b0, first_result} + {1'b0, kept} + 6'd1;
            second_search <= 1'b0;
            swap          <= 1'b0;
            connect       <= 1'b0;
            done          <= 1'b1;
            state         <= FINISHED;
          end
        end

        default: state <= FINISHED;
      endcase
    end
  end

endmodule
