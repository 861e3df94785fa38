// Write and refresh sequencer of the Umatrim trim store.
`timescale 1ns/1ps

module umatrim_seq #(
  parameter int RESET_CYCLES     = 16,    // 4 us, a fall from the rail and the comparator's recovery at ss
  parameter int COARSE_CYCLES    = 80,    // 20 us
  parameter int STEP_BACK_CYCLES = 16,    // 4 us at the halved coarse-down rate
  parameter int FINE_CYCLES      = 80,    // 20 us
  parameter int SENSE_CYCLES     = 3,     // synchroniser plus comparator lag
  parameter int WAKE_CYCLES      = 8,     // 2 us, the comparator is valid 1.5 us after cmp_on
  parameter int REFRESH_CYCLES   = 4096   // 1.02 ms in DONE between refreshes
) (
  input  logic clk,
  input  logic rst_n,
  input  logic write,
  input  logic refresh_en,
  input  logic comp,        // vout above vtarget, asynchronous, low while cmp_on is low
  output logic up,
  output logic down,
  output logic coarse,
  output logic reset,
  output logic busy,
  output logic done,
  output logic error,
  output logic cmp_on
);

  localparam int TIMER_BITS = $clog2(REFRESH_CYCLES);

  if (REFRESH_CYCLES < 3) begin : refresh_cycles_check
    $error("REFRESH_CYCLES must be at least 3, for a timer of two stages or more");
  end

  // The ripple timer counts down from zero, so it reads this value after REFRESH_CYCLES - 1 edges.
  localparam logic [TIMER_BITS-1:0] TIMER_END = TIMER_BITS'((1 << TIMER_BITS) - (REFRESH_CYCLES - 1));

  // Every legal code has even weight, so a single wrong bit gives an odd code, which drives
  // nothing and ends in error. Bit 4 is cmp_on and is set in every state but IDLE and DONE.
  // RESET and the three phases that can time out into IDLE take the low codes of weight one,
  // and DONE is the OR of RESET and FINE, so each transition flips two bits and passes only
  // through odd codes. The one exception is REFRESH to RESET on a request, while the value is
  // being reset anyway.
  typedef enum logic [4:0] {
    IDLE      = 5'b0_0000,
    DONE      = 5'b0_0011,
    RESET     = 5'b1_0001,
    FINE      = 5'b1_0010,
    COARSE    = 5'b1_0100,
    STEP_BACK = 5'b1_1000,
    DECIDE    = 5'b1_0111,
    WAKE      = 5'b1_1011,
    REFRESH   = 5'b1_1110
  } state_t;

  // Synthesis must keep these codes, so the FSM recoder is told to leave the register alone.
  (* fsm_encoding = "none" *) state_t state;
  state_t state_next;

  logic [6:0] count, count_next;
  logic       going_up, going_up_next;
  logic       refreshing, refreshing_next;   // rewrite without RESET in progress
  logic       done_next;
  logic       error_next;
  logic       timer_run, timer_run_next;
  logic [1:0] comp_sync, comp_sync_next;
  logic [1:0] pending_sync, pending_sync_next;

  assign cmp_on = state[4];

  // REQUEST LATCH
  // The write pin clocks pending high, so a strobe shorter than a clock period is kept, and
  // pending clears once the synchroniser holds it. A strobe that rises while it clears joins
  // the request before it, so strobes up to about four cycles apart are taken as one. The
  // synchroniser also samples the pin's level, because a strobe that rose during reset or
  // while the clock was stopped left no edge to clock pending.
  logic pending;
  logic pending_clear_n;
  logic pending_sample;
  logic write_request;

  assign pending_clear_n = rst_n & ~pending_sync[0];

  always_ff @(posedge write or negedge pending_clear_n) begin
    if (!pending_clear_n) pending <= 1'b0;
    else                  pending <= 1'b1;
  end

  // FREE-RUNNING FLOPS
  // Only the first stages of the request and refresh_en synchronisers, the clock gate and
  // the timer's first stage see every clock edge.
  logic refresh_sample;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pending_sample <= 1'b0;
      refresh_sample <= 1'b0;
    end else begin
      pending_sample <= pending | write;
      refresh_sample <= refresh_en;
    end
  end

  // REFRESH TIMER
  // A ripple counter, each stage clocked by the one before it, held clear while timer_run is low.
  logic [TIMER_BITS-1:0] timer;
  logic                  refresh_due;

  logic [TIMER_BITS-1:0] stage_clk;

  assign stage_clk = {timer[TIMER_BITS-2:0], clk};

  for (genvar i = 0; i < TIMER_BITS; i++) begin : stage
    always_ff @(posedge stage_clk[i] or negedge timer_run) begin
      if (!timer_run) timer[i] <= 1'b0;
      else            timer[i] <= ~timer[i];
    end
  end

  assign refresh_due = timer_run && timer == TIMER_END;

  // CLOCK GATE
  // Every other register runs on core_clk. It is enabled in every state but IDLE and DONE
  // (so an odd code is still clocked into error), and there while a register would change:
  // a request or refresh_en moving through its synchroniser, the timer's end, and the clear
  // of the comp synchroniser after cmp_on falls. pending_sample and refresh_sample reach the
  // gate through a few gates only, which leaves them nearly a whole cycle to resolve.
  logic core_enable;
  logic core_clk;

  assign core_enable = !(state == IDLE || state == DONE)
                    || pending_sample != pending_sync[0] || pending_sync[0] != pending_sync[1]
                    || ((state == DONE && refresh_sample) != timer_run)
                    || refresh_due
                    || comp_sync != 2'b00;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 core_gate (.CLK(clk), .GATE(core_enable), .GCLK(core_clk));
`else
  logic core_enable_latched;

  always_latch
    if (!clk) core_enable_latched = core_enable;

  assign core_clk = clk & core_enable_latched;
`endif

  // SYNCHRONISERS
  // comp is sampled only while cmp_on is high, and the synchroniser is cleared once it falls,
  // so no sample from before a wake-up reaches DECIDE or a phase.
  logic above;
  logic sensed;

  assign comp_sync_next    = cmp_on ? {comp_sync[0], comp} : 2'b00;
  assign pending_sync_next = {pending_sync[0], pending_sample};
  assign above             = comp_sync[1];
  assign sensed            = count >= 7'(SENSE_CYCLES);
  assign write_request     = pending_sync[0] & ~pending_sync[1];

  // STATE MACHINE
  always_comb begin
    state_next      = state;
    count_next      = count;
    going_up_next   = going_up;
    refreshing_next = refreshing;
    done_next       = done;
    error_next      = error;

    if (write_request) begin
      // A request during a write or a refresh restarts it.
      state_next      = RESET;
      count_next      = '0;
      refreshing_next = 1'b0;
      done_next       = 1'b0;
      error_next      = 1'b0;
    end else begin
      if (busy) count_next = count + 7'd1;  // idle counter held still
      case (state)
        IDLE: ;

        RESET:
          if (count == 7'(RESET_CYCLES - 1)) begin
            state_next = DECIDE;
            count_next = '0;
          end

        // The comparator wakes here, ahead of the refresh's DECIDE.
        WAKE:
          if (count == 7'(WAKE_CYCLES - 1)) begin
            state_next = DECIDE;
            count_next = '0;
          end

        // A refresh approaches from where the value drifted to, fine and without RESET.
        DECIDE: begin
          going_up_next = ~above;
          count_next    = '0;
          if (!refreshing) state_next = COARSE;
          else if (above)  state_next = REFRESH;
          else             state_next = FINE;
        end

        // Each phase reads comp only once the synchroniser holds a sample taken after the
        // comparator has answered to the phase's own current. Earlier samples can belong to
        // the previous phase, and one of them once ended a fine phase before its current ran.
        COARSE:
          if (sensed && going_up && above) begin
            state_next = STEP_BACK;
            count_next = '0;
          end else if (sensed && !going_up && !above) begin
            state_next = FINE;
            count_next = '0;
          end else if (count == 7'(COARSE_CYCLES - 1)) begin
            state_next = IDLE;
            error_next = 1'b1;
          end

        // Fine always ends from below, so the error keeps one sign.
        STEP_BACK:
          if (sensed && !above) begin
            state_next = FINE;
            count_next = '0;
          end else if (count == 7'(STEP_BACK_CYCLES - 1)) begin
            state_next = IDLE;
            error_next = 1'b1;
          end

        REFRESH:
          if (sensed && !above) begin
            state_next = FINE;
            count_next = '0;
          end else if (count == 7'(FINE_CYCLES - 1)) begin
            state_next      = DECIDE;
            refreshing_next = 1'b0;
            done_next       = 1'b0;
          end

        // A refresh whose fine phase runs out goes on through COARSE, still without RESET,
        // and done falls while the value is far from its target.
        FINE:
          if (sensed && above) begin
            state_next      = DONE;
            refreshing_next = 1'b0;
            done_next       = 1'b1;
          end else if (count == 7'(FINE_CYCLES - 1)) begin
            if (refreshing) begin
              state_next      = DECIDE;
              refreshing_next = 1'b0;
              done_next       = 1'b0;
            end else begin
              state_next = IDLE;
              error_next = 1'b1;
            end
          end

        DONE:
          if (refresh_due) begin
            state_next      = WAKE;
            count_next      = '0;
            refreshing_next = 1'b1;
          end

        // An odd code is one wrong bit away from a legal state.
        default: begin
          state_next      = IDLE;
          refreshing_next = 1'b0;
          done_next       = 1'b0;
          error_next      = 1'b1;
        end
      endcase
    end

    timer_run_next = state_next == DONE && refresh_sample;
  end

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      count        <= '0;
      going_up     <= 1'b0;
      refreshing   <= 1'b0;
      done         <= 1'b0;
      error        <= 1'b0;
      timer_run    <= 1'b0;
      comp_sync    <= '0;
      pending_sync <= '0;
    end else begin
      state        <= state_next;
      count        <= count_next;
      going_up     <= going_up_next;
      refreshing   <= refreshing_next;
      done         <= done_next;
      error        <= error_next;
      timer_run    <= timer_run_next;
      comp_sync    <= comp_sync_next;
      pending_sync <= pending_sync_next;
    end
  end

  // SWITCH PHASES
  // The write-control gates stop up and down on comp itself, ahead of the synchroniser.
  always_comb begin
    reset  = state == RESET;
    coarse = state == COARSE || state == STEP_BACK;
    up     = (state == COARSE && going_up) || state == FINE;
    down   = (state == COARSE && !going_up) || state == STEP_BACK || state == REFRESH;
    busy   = state == RESET || state == WAKE || state == DECIDE || state == COARSE
          || state == STEP_BACK || state == FINE || state == REFRESH;
  end

endmodule
