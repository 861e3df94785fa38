// Write and refresh sequencer of the Umatrim trim store.
`timescale 1ns/1ps

module umatrim_seq #(
  parameter int RESET_CYCLES     = 16,    // 4 us, a fall from the rail and the comparator's recovery at ss
  parameter int COARSE_CYCLES    = 80,    // 20 us
  parameter int STEP_BACK_CYCLES = 16,    // 4 us at the halved coarse-down rate
  parameter int FINE_CYCLES      = 80,    // 20 us
  parameter int SENSE_CYCLES     = 3,     // synchroniser plus comparator lag
  parameter int REFRESH_CYCLES   = 4096   // 1.02 ms in DONE between refreshes
) (
  input  logic clk,
  input  logic rst_n,
  input  logic write,
  input  logic refresh_en,
  input  logic comp,        // vout above vtarget, asynchronous
  output logic up,
  output logic down,
  output logic coarse,
  output logic reset,
  output logic busy,
  output logic done,
  output logic error
);

  localparam int TIMER_BITS = $clog2(REFRESH_CYCLES);

  // Every legal code has even weight, and each code that drives a current or the reset switch
  // lies two bits or more from IDLE and DONE. A single wrong bit therefore gives an odd code,
  // which drives nothing and ends in error. No transition joins complementary codes except
  // FINE to RESET on a request, while the value is being reset anyway.
  typedef enum logic [3:0] {
    IDLE      = 4'b0000,
    DONE      = 4'b1111,
    DECIDE    = 4'b0011,
    STEP_BACK = 4'b1100,
    COARSE    = 4'b0101,
    REFRESH   = 4'b1010,
    RESET     = 4'b0110,
    FINE      = 4'b1001
  } state_t;

  // Synthesis must keep these codes, so the FSM recoder is told to leave the register alone.
  (* fsm_encoding = "none" *) state_t state;

  logic [6:0]            count;
  logic [TIMER_BITS-1:0] timer;
  logic                  going_up;
  logic                  refreshing;   // rewrite without RESET in progress

  // REQUEST LATCH
  // The write pin clocks pending high, so a strobe shorter than a clock period is kept, and
  // pending clears once the synchroniser holds it. A strobe that rises while it clears joins
  // the request before it, so strobes up to about four cycles apart are taken as one. The
  // synchroniser also samples the pin's level, because a strobe that rose during reset
  // left no edge to clock pending.
  logic       pending;
  logic       pending_clear_n;
  logic [2:0] pending_sync;
  logic       write_request;

  assign pending_clear_n = rst_n & ~pending_sync[1];

  always_ff @(posedge write or negedge pending_clear_n) begin
    if (!pending_clear_n) pending <= 1'b0;
    else                  pending <= 1'b1;
  end

  // SYNCHRONISERS
  logic [1:0] comp_sync;
  logic [1:0] refresh_sync;
  logic       above;
  logic       sensed;
  logic       refresh_due;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comp_sync    <= '0;
      refresh_sync <= '0;
      pending_sync <= '0;
    end else begin
      comp_sync    <= {comp_sync[0], comp};
      refresh_sync <= {refresh_sync[0], refresh_en};
      pending_sync <= {pending_sync[1:0], pending | write};
    end
  end

  assign above         = comp_sync[1];
  assign sensed        = count >= 7'(SENSE_CYCLES);
  assign write_request = pending_sync[1] & ~pending_sync[2];
  assign refresh_due   = timer == TIMER_BITS'(REFRESH_CYCLES - 1);

  // REFRESH TIMER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                               timer <= '0;
    else if (state == DONE && refresh_sync[1]) timer <= timer + 1'b1;
    else                                      timer <= '0;
  end

  // STATE MACHINE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      going_up   <= 1'b0;
      refreshing <= 1'b0;
      done       <= 1'b0;
      error      <= 1'b0;
    end else if (write_request) begin
      // A request during a write or a refresh restarts it.
      state      <= RESET;
      count      <= '0;
      refreshing <= 1'b0;
      done       <= 1'b0;
      error      <= 1'b0;
    end else begin
      if (busy) count <= count + 7'd1;  // idle counter held still
      case (state)
        IDLE: ;

        RESET:
          if (count == 7'(RESET_CYCLES - 1)) begin
            state <= DECIDE;
            count <= '0;
          end

        // A refresh approaches from where the value drifted to, fine and without RESET.
        DECIDE: begin
          going_up <= ~above;
          count    <= '0;
          if (!refreshing)  state <= COARSE;
          else if (above)   state <= REFRESH;
          else              state <= FINE;
        end

        // Each phase reads comp only once the synchroniser holds a sample taken after the
        // comparator has answered to the phase's own current. Earlier samples can belong to
        // the previous phase, and one of them once ended a fine phase before its current ran.
        COARSE:
          if (sensed && going_up && above) begin
            state <= STEP_BACK;
            count <= '0;
          end else if (sensed && !going_up && !above) begin
            state <= FINE;
            count <= '0;
          end else if (count == 7'(COARSE_CYCLES - 1)) begin
            state <= IDLE;
            error <= 1'b1;
          end

        // Fine always ends from below, so the error keeps one sign.
        STEP_BACK:
          if (sensed && !above) begin
            state <= FINE;
            count <= '0;
          end else if (count == 7'(STEP_BACK_CYCLES - 1)) begin
            state <= IDLE;
            error <= 1'b1;
          end

        REFRESH:
          if (sensed && !above) begin
            state <= FINE;
            count <= '0;
          end else if (count == 7'(FINE_CYCLES - 1)) begin
            state      <= DECIDE;
            refreshing <= 1'b0;
            done       <= 1'b0;
          end

        // A refresh whose fine phase runs out goes on through COARSE, still without RESET,
        // and done falls while the value is far from its target.
        FINE:
          if (sensed && above) begin
            state      <= DONE;
            refreshing <= 1'b0;
            done       <= 1'b1;
          end else if (count == 7'(FINE_CYCLES - 1)) begin
            if (refreshing) begin
              state      <= DECIDE;
              refreshing <= 1'b0;
              done       <= 1'b0;
            end else begin
              state <= IDLE;
              error <= 1'b1;
            end
          end

        DONE:
          if (refresh_due) begin
            state      <= DECIDE;
            count      <= '0;
            refreshing <= 1'b1;
          end

        // An odd code is one wrong bit away from a legal state.
        default: begin
          state      <= IDLE;
          refreshing <= 1'b0;
          done       <= 1'b0;
          error      <= 1'b1;
        end
      endcase
    end
  end

  // SWITCH PHASES
  // The write-control gates stop up and down on comp itself, ahead of the synchroniser.
  always_comb begin
    reset  = state == RESET;
    coarse = state == COARSE || state == STEP_BACK;
    up     = (state == COARSE && going_up) || state == FINE;
    down   = (state == COARSE && !going_up) || state == STEP_BACK || state == REFRESH;
    busy   = state == RESET || state == DECIDE || state == COARSE || state == STEP_BACK
          || state == FINE || state == REFRESH;
  end

endmodule
