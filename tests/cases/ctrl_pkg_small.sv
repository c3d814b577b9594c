// trim constants for the test
package ctrl_pkg;
  parameter int K0_X16 = 1234;
  parameter int W_B = 128;
  parameter int W_K = 512;
endpackage
