// Restoring divider, one quotient bit a clk cycle. A zero divisor gives all ones.
module ctrl_div #(
  parameter int WIDTH = 17
) (
  input  logic             clk,
  input  logic             rst,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic             done,
  output logic [WIDTH-1:0] quotient
);

  logic [WIDTH-1:0]         rest;
  logic [WIDTH-1:0]         div_held;
  logic [WIDTH-1:0]         shifted;
  logic [WIDTH:0]           trial;
  logic [$clog2(WIDTH):0]   bits_left;
  logic                     running;

  assign trial = {rest, shifted[WIDTH-1]} - {1'b0, div_held};

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      rest      <= '0;
      div_held  <= '0;
      shifted   <= '0;
      quotient  <= '0;
      bits_left <= '0;
      running   <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        rest      <= '0;
        div_held  <= divisor;
        shifted   <= dividend;
        quotient  <= '0;
        bits_left <= WIDTH[$clog2(WIDTH):0];
        running   <= 1'b1;
      end else if (running) begin
        shifted <= {shifted[WIDTH-2:0], 1'b0};
        if (!trial[WIDTH]) begin
          rest     <= trial[WIDTH-1:0];
          quotient <= {quotient[WIDTH-2:0], 1'b1};
        end else begin
          rest     <= {rest[WIDTH-2:0], shifted[WIDTH-1]};
          quotient <= {quotient[WIDTH-2:0], 1'b0};
        end
        bits_left <= bits_left - 1'b1;
        if (bits_left == 1) begin
          running <= 1'b0;
          done    <= 1'b1;
        end
      end
    end
  end

endmodule
