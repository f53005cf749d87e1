// Offset trim search, code select and wake sequencer of the binzero channel.

module channel_ctrl #(
  parameter int BIT_CYCLES  = 100,
  parameter int WAKE_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       tm,
  input  logic       cmp,
  input  logic [4:0] fuse,
  output logic [4:0] code,
  output logic       half,
  output logic       run,
  output logic       done
);

  // The synchronised comparator lags by two clocks, so each decision is taken
  // that much later to give the amplifier its full BIT_CYCLES.
  localparam int SYNC_STAGES  = 2;
  localparam int DECIDE_COUNT = BIT_CYCLES + SYNC_STAGES;
  localparam int TIMER_WIDTH  = $clog2(DECIDE_COUNT + 1);
  localparam int WAKE_WIDTH   = $clog2(WAKE_CYCLES + 1);

  logic [SYNC_STAGES-1:0] pd_meta, tm_meta, cmp_meta;
  logic                   pd_sync, tm_sync, cmp_sync;

  logic                   trim_mode;
  logic [4:0]             search;
  logic [4:0]             trial;    // one-hot bit under test, zero when finished
  logic [TIMER_WIDTH-1:0] timer;

  logic [WAKE_WIDTH-1:0]  wake_count;
  logic                   awake;

  // INPUT SYNCHRONISERS

  // pd starts asserted out of reset so the clamp stays closed until the
  // first clocks have sampled the real pin.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_meta  <= '1;
      tm_meta  <= '0;
      cmp_meta <= '0;
    end else begin
      pd_meta  <= {pd_meta[SYNC_STAGES-2:0], pd};
      tm_meta  <= {tm_meta[SYNC_STAGES-2:0], tm};
      cmp_meta <= {cmp_meta[SYNC_STAGES-2:0], cmp};
    end
  end

  assign pd_sync  = pd_meta[SYNC_STAGES-1];
  assign tm_sync  = tm_meta[SYNC_STAGES-1];
  assign cmp_sync = cmp_meta[SYNC_STAGES-1];

  // TRIM SEARCH

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_mode <= 1'b0;
      search    <= 5'b10000;
      trial     <= 5'b10000;
      timer     <= '0;
      done      <= 1'b0;
    end else begin
      trim_mode <= tm_sync && !pd_sync;

      if (!trim_mode) begin
        search <= 5'b10000;
        trial  <= 5'b10000;
        timer  <= '0;
        done   <= 1'b0;
      end else if (trial == 5'b00000) begin
        done <= 1'b1;
      end else if (timer == TIMER_WIDTH'(DECIDE_COUNT - 1)) begin
        search <= (cmp_sync ? search : (search & ~trial)) | (trial >> 1);
        trial  <= trial >> 1;
        timer  <= '0;
      end else begin
        timer <= timer + 1'b1;
      end
    end
  end

  // WAKE SEQUENCER

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_count <= '0;
      awake      <= 1'b0;
    end else if (pd_sync || tm_sync) begin
      wake_count <= '0;
      awake      <= 1'b0;
    end else if (!awake) begin
      wake_count <= wake_count + 1'b1;
      awake      <= (wake_count == WAKE_WIDTH'(WAKE_CYCLES - 1));
    end
  end

  // OUTPUTS

  // The raw pins gate run so the clamp closes without waiting for a clock.
  assign run  = awake && !pd && !tm;
  assign half = trim_mode;
  assign code = trim_mode ? search : fuse;

endmodule
