// KOKUM tail calibration

`timescale 1ps / 1ps

module kokum_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       enable,
    input  logic [4:0] band,
    input  logic       cmp,
    output logic       osc_en,
    output logic [3:0] tail,
    output logic       done,
    output logic       short,
    output logic       over,
    output logic       search
);

  // Falling edges from a code change to its cmp sample. A code leaves up to 1 ns after its
  // falling edge. The tank settles about 1 ns after the code lands, but the comparator's
  // followers and preamplifier still carry a tenth of the previous trial's input 0.5 ns
  // later, so the third strobe after the code lands judges it, 2.5 ns later. That decision
  // is captured on the rising edge after the strobe, so a trial takes five cycles. The first
  // trial also waits for the tank and the detector to settle from start-up.
  localparam logic [2:0] StartupWait = 3'd6;
  localparam logic [2:0] TrialWait   = 3'd5;

  typedef enum logic [1:0] {
    Idle,
    Search,
    CheckFound,
    CheckBelow
  } phase_t;

  logic [1:0] reset_sync;
  logic       reset_n;

  phase_t     phase;
  logic [1:0] bit_index;
  logic [2:0] wait_count;
  logic       cmp_held;
  logic [3:0] result;

  logic [4:0] stored_band;
  logic       stored_valid;

  logic       start_last;
  logic       enable_last;
  logic [4:0] band_last;

  logic       busy;
  logic       start_rise;
  logic       enable_rise;
  logic       band_change;
  logic       stored_hit;
  logic       begin_search;
  logic       sample_now;
  logic [3:0] kept;

  // Every flop but the cmp capture runs on the falling edge. The comparator's latch holds
  // each decision until the next strobe has decided, so the rising edge after a strobe
  // captures that strobe's decision.

  // Release reset on a falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Decode requests
  assign busy        = (phase != Idle);
  assign start_rise  = start & ~start_last;
  assign enable_rise = enable & ~enable_last;
  assign band_change = (band != band_last);
  assign stored_hit  = stored_valid && (stored_band == band);

  // A band change restarts a running search even when enable is low, because
  // the trials already taken belong to the old band.
  assign begin_search = (band_change && (enable || busy))
                      || (!busy && start_rise)
                      || (!busy && enable_rise && !stored_hit);

  assign sample_now = busy && (wait_count == 3'd1);
  assign kept       = cmp_held ? tail : result;

  // Capture the decision of the previous strobe
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) cmp_held <= 1'b0;
    else cmp_held <= cmp;
  end

  // Track inputs
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start_last  <= 1'b0;
      enable_last <= 1'b0;
      band_last   <= 5'd0;
    end else begin
      start_last  <= start;
      enable_last <= enable;
      band_last   <= band;
    end
  end

  // Search, confirm and store
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase        <= Idle;
      bit_index    <= 2'd0;
      wait_count   <= 3'd0;
      result       <= 4'd0;
      stored_band  <= 5'd0;
      stored_valid <= 1'b0;
      osc_en       <= 1'b0;
      tail         <= 4'd0;
      done         <= 1'b0;
      short        <= 1'b0;
      over         <= 1'b0;
      search       <= 1'b0;
    end else if (begin_search) begin
      phase        <= Search;
      bit_index    <= 2'd3;
      wait_count   <= StartupWait;
      result       <= 4'b1111;
      stored_valid <= 1'b0;
      osc_en       <= 1'b1;
      tail         <= 4'b0111;
      done         <= 1'b0;
      short        <= 1'b0;
      over         <= 1'b0;
      search       <= 1'b1;
    end else if (busy && !sample_now) begin
      wait_count <= wait_count - 3'd1;
    end else if (busy) begin
      wait_count <= TrialWait;
      case (phase)
        // Clear bits from the MSB down and keep each trial that reads 1
        Search: begin
          result <= kept;
          if (bit_index != 2'd0) begin
            bit_index <= bit_index - 2'd1;
            tail      <= kept & ~(4'b0001 << (bit_index - 2'd1));
          end else begin
            phase <= CheckFound;
            tail  <= kept;
          end
        end

        // Confirm the found code and flag either end
        CheckFound: begin
          if (result == 4'd15 && !cmp_held) short <= 1'b1;
          if (result == 4'd0) begin
            phase        <= Idle;
            stored_band  <= band;
            stored_valid <= 1'b1;
            osc_en       <= enable;
            done         <= 1'b1;
            over         <= 1'b1;
            search       <= 1'b0;
          end else begin
            phase <= CheckBelow;
            tail  <= result - 4'd1;
          end
        end

        // Confirm the code below, then apply and store
        default: begin
          phase        <= Idle;
          stored_band  <= band;
          stored_valid <= 1'b1;
          osc_en       <= enable;
          tail         <= result;
          done         <= 1'b1;
          search       <= 1'b0;
        end
      endcase
    end else begin
      // Tail still holds the stored code here, so a stored hit only needs osc_en
      osc_en <= enable;
      if (band_change) begin
        stored_valid <= 1'b0;
        done         <= 1'b0;
        short        <= 1'b0;
        over         <= 1'b0;
      end
    end
  end

endmodule
