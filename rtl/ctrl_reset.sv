// Reset bridge: asserted asynchronously, released on the second clk edge
module ctrl_reset (
  input  logic clk,
  input  logic rst_n,
  output logic rst
);

  logic held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held <= 1'b1;
      rst  <= 1'b1;
    end else begin
      held <= 1'b0;
      rst  <= held;
    end
  end

endmodule
