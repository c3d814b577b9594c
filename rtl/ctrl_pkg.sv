// ctrl constants shared by the RTL, its bench and the model bench
package ctrl_pkg;

  // Trim: pump code = round(K0_X16 M P / (16 dcount)) - 1, dcount counted over W_K
  // between vr_lo and vr_hi. K0 is given in sixteenths, because a whole step of K0 moves
  // the loop gain by 11 %. 150 (K0 = 9.375) is the middle of 148 to 152, over which no
  // trimmed code of tt, slow or fast moves and every bandwidth row but drift_bw_low holds,
  // with the pump's gain in lock (Phase-domain model, section Trim target).
  parameter int K0_X16 = 150;

  // count windows, in reference cycles
  parameter int W_B = 128;
  parameter int W_K = 512;
  parameter int W_LOCK = 64;
  parameter int LOCK_WINDOWS = 4;

  // Kvco bounds as dcount over W_K, in sixteenths of a count per P. The force step is
  // 0.365 vdd, so 56 and 224 are 100 and 400 MHz/V at 1.2 V and 6.4 GHz.
  parameter int DCOUNT_MIN_X16 = 56;
  parameter int DCOUNT_MAX_X16 = 224;

  // drift margin of an accepted band: 40 MHz at 6.4 GHz over W_K, sixteenths per P
  parameter int DRIFT_X16 = 51;

  // waits, in clk cycles (f_ref / 2, up to 114.3 MHz)
  parameter int T_BIAS = 128;
  parameter int T_FORCE = 40;
  parameter int T_BAND = 4;
  parameter int T_LOOP = 100;
  parameter int LOCK_TRIES = 24;
  parameter int RELOCKS = 2;

  // sequencer states, as read in the status register
  typedef enum logic [3:0] {
    S_BIAS    = 4'd0,
    S_IDLE    = 4'd1,
    S_BAND    = 4'd2,
    S_GAIN    = 4'd3,
    S_TRIM    = 4'd4,
    S_SETTLE  = 4'd5,
    S_DETECT  = 4'd6,
    S_LOCKED  = 4'd7,
    S_LOST    = 4'd8,
    S_FAIL    = 4'd9
  } state_t;

  // force level select, as the pump decodes it
  parameter logic [1:0] FSEL_MID = 2'b00;
  parameter logic [1:0] FSEL_LO = 2'b01;
  parameter logic [1:0] FSEL_HI = 2'b10;

  // Lock windows after which the relocks used are given back. 1024 windows are 35840 clk
  // cycles (314 to 358 us), the time of about 29 relocks (1244 cycles each in the logic
  // bench's glitch cases on 87485dc). A loop that keeps losing lock still runs out of
  // relocks, while losses minutes or hours apart each start with both relocks.
  parameter int HOLD_WINDOWS = 1024;

endpackage
