// fcnt gate and snapshot control.
// A window clears fcnt, opens its gate for len clk cycles, shuts it and reads the frozen
// bits twice; the two reads must agree. With repeat set the gate reopens right after the
// second read and the next window runs on without a clear, so fcnt accumulates and every
// window has exactly len open cycles. fcnt's gate is synchronised in its own clock domain,
// so its bits are frozen and settled one clk cycle after the gate falls.
module ctrl_fcnt (
  input  logic        clk,
  input  logic        rst,
  input  logic        start,
  input  logic        clear,
  input  logic        repeat_run,
  input  logic        stop,
  input  logic [8:0]  len,
  input  logic [13:0] q,
  output logic        gate,
  output logic        clr,
  output logic        busy,
  output logic        done,
  output logic        settled,
  output logic [13:0] count
);

  typedef enum logic [2:0] {
    F_IDLE  = 3'd0,
    F_CLEAR = 3'd1,
    F_OPEN  = 3'd2,
    F_SHUT  = 3'd3,
    F_READ1 = 3'd4,
    F_READ2 = 3'd5
  } fstate_t;

  fstate_t     state;
  logic [8:0]  left;
  logic [8:0]  len_held;
  logic [13:0] first_read;

  assign busy = (state != F_IDLE);

  // q is sampled only while the gate has been shut for a full cycle, so it is static
  // at the sampling edge; it is not synchronised.
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state      <= F_IDLE;
      gate       <= 1'b0;
      clr        <= 1'b0;
      done       <= 1'b0;
      settled    <= 1'b0;
      count      <= '0;
      left       <= '0;
      len_held   <= '0;
      first_read <= '0;
    end else begin
      done <= 1'b0;
      if (stop) begin
        state <= F_IDLE;
        gate  <= 1'b0;
        clr   <= 1'b0;
      end else begin
        case (state)
          F_IDLE: begin
            gate <= 1'b0;
            if (start) begin
              len_held <= (len == '0) ? 9'd1 : len;
              if (clear) begin
                clr   <= 1'b1;
                state <= F_CLEAR;
              end else begin
                gate  <= 1'b1;
                left  <= (len == '0) ? 9'd1 : len;
                state <= F_OPEN;
              end
            end
          end

          F_CLEAR: begin
            clr   <= 1'b0;
            gate  <= 1'b1;
            left  <= len_held;
            state <= F_OPEN;
          end

          F_OPEN: begin
            if (left == 9'd1) begin
              gate  <= 1'b0;
              state <= F_SHUT;
            end
            left <= left - 9'd1;
          end

          F_SHUT: state <= F_READ1;

          F_READ1: begin
            first_read <= q;
            state      <= F_READ2;
          end

          F_READ2: begin
            count   <= first_read;
            settled <= (q == first_read);
            done    <= 1'b1;
            if (repeat_run) begin
              gate  <= 1'b1;
              left  <= len_held;
              state <= F_OPEN;
            end else begin
              state <= F_IDLE;
            end
          end

          default: begin
            state <= F_IDLE;
            gate  <= 1'b0;
            clr   <= 1'b0;
          end
        endcase
      end
    end
  end

endmodule
