// Test-mode frequency counter for the rivdiv divider.
//
// We count rising edges of the prescaled LO (clk_pre) over a window of 2, 64,
// 1024 or 16384 periods of the tester reference (clk_ref), then compare the
// count with expected +- tolerance. The window is timed in the clk_ref domain
// alone, and done rises even when clk_pre is dead. The clk_pre counter is
// cleared asynchronously after every window and on reset, so a dead clk_pre
// reads back as a zero count rather than the previous result.

module rivdiv_test (
    input  logic        clk_pre,
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  window_sel,
    input  logic [15:0] expected,
    input  logic [3:0]  tolerance,
    output logic [15:0] count,
    output logic        done,
    output logic        pass
);

  typedef enum logic [2:0] {
    IDLE,
    OPEN,
    SETTLE,
    JUDGE,
    FLUSH,
    CLEAR,
    ARM
  } state_t;

  state_t      state;
  logic [2:0]  start_sync;
  logic        start_rise;
  logic [13:0] remaining;
  logic        gate_ref;
  logic        release_q;
  logic [15:0] sample;
  logic [15:0] sample_bin;
  logic [15:0] distance;

  logic [1:0]  release_sync;
  logic        pre_rst_n;
  logic [1:0]  gate_sync;
  logic [15:0] edges;
  logic [15:0] edges_next;
  logic [15:0] edges_gray;

  // start synchroniser and edge detect
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) start_sync <= '0;
    else        start_sync <= {start_sync[1:0], start};

  assign start_rise = start_sync[1] & ~start_sync[2];

  // window length
  function automatic logic [13:0] window_last(input logic [1:0] sel);
    case (sel)
      2'd0:    window_last = 14'd1;
      2'd1:    window_last = 14'd63;
      2'd2:    window_last = 14'd1023;
      default: window_last = 14'd16383;
    endcase
  endfunction

  // gray readback and tolerance check
  for (genvar i = 0; i < 16; i++) begin : gray_to_bin
    assign sample_bin[i] = ^sample[15:i];
  end

  assign distance   = (sample_bin >= expected) ? sample_bin - expected
                                               : expected - sample_bin;

  // Reference-domain sequencer. release_q low holds the clk_pre domain in
  // reset. It is dropped for one cycle after each result (FLUSH) or on a
  // restart (CLEAR), and is always high at least one clk_ref period before the
  // gate opens, so the clk_pre reset synchroniser has let go by then.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state     <= FLUSH;
      release_q <= 1'b0;
      gate_ref  <= 1'b0;
      remaining <= '0;
      sample    <= '0;
      count     <= '0;
      done      <= 1'b0;
      pass      <= 1'b0;
    end else begin
      if (start_rise) begin
        count <= '0;
        done  <= 1'b0;
        pass  <= 1'b0;
      end

      case (state)
        IDLE:
          if (start_rise) begin
            state     <= OPEN;
            gate_ref  <= 1'b1;
            remaining <= window_last(window_sel);
          end

        OPEN:
          if (start_rise) begin
            state     <= CLEAR;
            release_q <= 1'b0;
            gate_ref  <= 1'b0;
          end else if (remaining == '0) begin
            state    <= SETTLE;
            gate_ref <= 1'b0;
          end else begin
            remaining <= remaining - 14'd1;
          end

        // One clk_ref period after the close covers the two clk_pre
        // synchroniser stages above 100 MHz. The count is Gray coded, so a
        // slower clk_pre still reads as one value or the next.
        SETTLE:
          if (start_rise) begin
            state     <= CLEAR;
            release_q <= 1'b0;
          end else begin
            state  <= JUDGE;
            sample <= edges_gray;
          end

        JUDGE: begin
          release_q <= 1'b0;
          if (start_rise) begin
            state <= CLEAR;
          end else begin
            state <= FLUSH;
            count <= sample_bin;
            pass  <= (distance <= {12'd0, tolerance});
            done  <= 1'b1;
          end
        end

        FLUSH: begin
          release_q <= 1'b1;
          if (start_rise) state <= ARM;
          else            state <= IDLE;
        end

        CLEAR: begin
          state     <= ARM;
          release_q <= 1'b1;
        end

        ARM: begin
          state     <= OPEN;
          gate_ref  <= 1'b1;
          remaining <= window_last(window_sel);
        end

        default: begin
          state     <= FLUSH;
          release_q <= 1'b0;
          gate_ref  <= 1'b0;
        end
      endcase
    end
  end

  // clk_pre reset synchroniser
  always_ff @(posedge clk_pre or negedge release_q)
    if (!release_q) release_sync <= '0;
    else            release_sync <= {release_sync[0], 1'b1};

  assign pre_rst_n = release_sync[1];

  // gate synchroniser
  always_ff @(posedge clk_pre or negedge pre_rst_n)
    if (!pre_rst_n) gate_sync <= '0;
    else            gate_sync <= {gate_sync[0], gate_ref};

  // edge counter, saturating
  assign edges_next = (edges == 16'hffff) ? edges : edges + 16'd1;

  always_ff @(posedge clk_pre or negedge pre_rst_n)
    if (!pre_rst_n) begin
      edges      <= '0;
      edges_gray <= '0;
    end else if (gate_sync[1]) begin
      edges      <= edges_next;
      edges_gray <= edges_next ^ (edges_next >> 1);
    end

endmodule
