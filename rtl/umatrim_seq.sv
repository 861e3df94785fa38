// Write sequencer of the Umatrim trim store.
`timescale 1ns/1ps

module umatrim_seq #(
  parameter int RESET_CYCLES     = 16,  // 4 us, a fall from the rail and the comparator's recovery at ss
  parameter int COARSE_CYCLES    = 80,  // 20 us
  parameter int STEP_BACK_CYCLES = 16,  // 4 us at the halved coarse-down rate
  parameter int FINE_CYCLES      = 80,  // 20 us
  parameter int SENSE_CYCLES     = 3    // synchroniser plus comparator lag
) (
  input  logic clk,
  input  logic rst_n,
  input  logic write,
  input  logic refresh_en,  // refresh timer not built yet
  input  logic comp,        // vout above vtarget, asynchronous
  output logic up,
  output logic down,
  output logic coarse,
  output logic reset,
  output logic busy,
  output logic done,
  output logic error
);

  typedef enum logic [2:0] {
    IDLE,
    RESET,
    DECIDE,
    COARSE,
    STEP_BACK,
    FINE,
    DONE
  } state_t;

  state_t     state;
  logic [6:0] count;
  logic       going_up;

  // SYNCHRONISERS
  logic [1:0] comp_sync;
  logic [2:0] write_sync;
  logic       above;
  logic       write_request;
  logic       sensed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      comp_sync  <= '0;
      write_sync <= '0;
    end else begin
      comp_sync  <= {comp_sync[0], comp};
      write_sync <= {write_sync[1:0], write};
    end
  end

  assign above         = comp_sync[1];
  assign sensed        = count >= 7'(SENSE_CYCLES);
  assign write_request = write_sync[1] & ~write_sync[2];

  // STATE MACHINE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      count    <= '0;
      going_up <= 1'b0;
      done     <= 1'b0;
      error    <= 1'b0;
    end else if (write_request) begin
      // A request during a write restarts it.
      state <= RESET;
      count <= '0;
      done  <= 1'b0;
      error <= 1'b0;
    end else begin
      if (busy) count <= count + 7'd1;  // idle counter held still
      case (state)
        RESET:
          if (count == 7'(RESET_CYCLES - 1)) begin
            state <= DECIDE;
            count <= '0;
          end

        DECIDE: begin
          going_up <= ~above;
          state    <= COARSE;
          count    <= '0;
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

        // Fine always approaches from below, so the error keeps one sign.
        STEP_BACK:
          if (sensed && !above) begin
            state <= FINE;
            count <= '0;
          end else if (count == 7'(STEP_BACK_CYCLES - 1)) begin
            state <= IDLE;
            error <= 1'b1;
          end

        FINE:
          if (sensed && above) begin
            state <= DONE;
            done  <= 1'b1;
          end else if (count == 7'(FINE_CYCLES - 1)) begin
            state <= IDLE;
            error <= 1'b1;
          end

        default: ;
      endcase
    end
  end

  // SWITCH PHASES
  // The write-control gates stop up and down on comp itself, ahead of the synchroniser.
  always_comb begin
    reset  = state == RESET;
    coarse = state == COARSE || state == STEP_BACK;
    up     = (state == COARSE && going_up) || state == FINE;
    down   = (state == COARSE && !going_up) || state == STEP_BACK;
    busy   = state != IDLE && state != DONE;
  end

endmodule
