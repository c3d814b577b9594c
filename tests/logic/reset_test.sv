// Reset test: every input driven, reset applied and released, outputs checked for X and Z
`timescale 1ns / 1ps
module reset_test;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [3:0]  addr = 4'd6;
  logic [7:0]  wdata = 8'h00;
  logic        we = 1'b0;
  logic        lo = 1'b0;
  logic        hi = 1'b0;
  logic [13:0] q = 14'h0155;
  logic        wide = 1'b0;

  logic [7:0]  rdata;
  logic        locked;
  logic        cal_fail;
  logic        pd;
  logic [3:0]  band;
  logic [4:0]  icp;
  logic        frc;
  logic [1:0]  fsel;
  logic [3:0]  p;
  logic [1:0]  s;
  logic        gate;
  logic        clr;

  ctrl dut (.*);

  always #5 clk = ~clk;

  logic [11:0] unknown;
  integer      count;
  integer      cycle;

  // one flag an output port, set if it is ever X or Z after the reset is asserted
  task automatic check_outputs();
    unknown |= {$isunknown(rdata), $isunknown(locked), $isunknown(cal_fail), $isunknown(pd),
                $isunknown(band), $isunknown(icp), $isunknown(frc), $isunknown(fsel),
                $isunknown(p), $isunknown(s), $isunknown(gate), $isunknown(clr)};
  endtask

  initial begin
    // reset from power-up, with the clock running
    unknown = '0;
    rst_n = 1'b0;
    #1 check_outputs();
    repeat (4) begin
      @(posedge clk);
      #1 check_outputs();
    end
    #2 rst_n = 1'b1;

    // every register address read back while the sequencer runs
    for (cycle = 0; cycle < 400; cycle++) begin
      @(negedge clk);
      addr = cycle[3:0];
      check_outputs();
    end

    count = 0;
    for (int i = 0; i < 12; i++) count += unknown[i];
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
