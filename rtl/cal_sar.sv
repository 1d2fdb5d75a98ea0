// ============================================================================
// cal_sar.sv  --  power-up offset search and trim code register
// ============================================================================

// Edge n is the n-th rising clock edge after rst_n rises, and n.5 the
// falling edge after it. Edges 1 and 2 release the reset synchroniser (the
// SYNC phase), so with core_ok high done rises on edge 36.
//
//   edge    cal  rz  strobe  code         phase
//   1-5     0    0   0       111000       SYNC, SETTLE
//   5-8     0    0   0       100000       SETTLE
//   8       1    1   0       100000       step 5 trial, output shorted
//   8.5     1    0   0       100000       output integrates
//   9.5     1    0   1       100000       latch evaluates
//   10      1    1   0       q,1,0000     bit 5 kept or cleared, step 4
//   ...                                   two cycles for every step
//   20      0    0   0       found        bit 0 decided, RECLOSE
//   36      0    0   0       found        DONE, done = 1
//
// rz and strobe rise and fall on opposite clock edges. Each is the AND of a
// flop and the inverse of its copy taken on the other clock edge, and only
// one of the two changes at any edge, so neither can glitch. The hold flops are set
// in reset so that an asynchronous reset can only lower rz and strobe.

module cal_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       core_ok,
  input  logic       q,
  output logic       cal,
  output logic       rz,
  output logic       strobe,
  output logic [5:0] code,
  output logic       done
);

  localparam logic [5:0] PRESET   = 6'b111000;
  localparam logic [5:0] MIDSCALE = 6'b100000;
  localparam logic [3:0] SETTLE_CYCLES  = 4'd6;

  // The closed loop needs up to about 10 us to settle within 0.5% after the
  // final code, with mismatch at the slow and cold corner.
  localparam logic [4:0] RECLOSE_CYCLES = 5'd16;

  typedef enum logic [1:0] {SETTLE, STEP, RECLOSE, DONE} state_t;

  // --------------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic [1:0] ok_sync;
  logic       reset_n;
  logic       ok;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ok_sync <= 2'b00;
    else        ok_sync <= {ok_sync[0], core_ok};

  assign reset_n = reset_sync[1];
  assign ok      = ok_sync[1];

  // --------------------------------------------------------------------------
  // Sequencer and code register
  // --------------------------------------------------------------------------
  state_t     state;
  logic [3:0] count;
  logic       trial;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= SETTLE;
      count <= '0;
      trial <= 1'b0;
      cal   <= 1'b0;
      code  <= PRESET;
      done  <= 1'b0;
    end else begin
      case (state)
        // settling restarts whenever the synchronised core_ok drops
        SETTLE:
          if (!ok) begin
            count <= '0;
            code  <= PRESET;
          end else if (count == SETTLE_CYCLES - 1) begin
            state <= STEP;
            count <= 4'd5;
            trial <= 1'b1;
            cal   <= 1'b1;
            code  <= MIDSCALE;
          end else begin
            count <= count + 1'b1;
            if (count >= 4'd2) code <= MIDSCALE;
          end

        STEP:
          if (trial) begin
            trial <= 1'b0;
          end else begin
            code[count] <= q;
            if (count == 4'd0) begin
              state <= RECLOSE;
              cal   <= 1'b0;
            end else begin
              code[count - 1'b1] <= 1'b1;
              count <= count - 1'b1;
              trial <= 1'b1;
            end
          end

        RECLOSE:
          if ({1'b0, count} == RECLOSE_CYCLES - 5'd1) begin
            state <= DONE;
            done  <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end

        default: ;
      endcase
    end

  // --------------------------------------------------------------------------
  // Zeroing and strobe pulses
  // --------------------------------------------------------------------------
  logic rz_hold;
  logic strobe_rise;
  logic strobe_hold;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      rz_hold     <= 1'b1;
      strobe_rise <= 1'b0;
    end else begin
      rz_hold     <= trial;
      strobe_rise <= (state == STEP) && !trial;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) strobe_hold <= 1'b1;
    else          strobe_hold <= strobe_rise;

  assign rz     = trial & ~rz_hold;
  assign strobe = strobe_rise & ~strobe_hold;

endmodule
