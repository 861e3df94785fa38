// Self-checking testbench of the write sequencer around a behavioural model of the analog.
`timescale 1ns/1ps

module umatrim_seq_tb;

  localparam real CLOCK_NS = 250.0;

  // The refresh timer is shortened for run time, to a count that is not a power of two, and
  // one case runs a second sequencer with the default of 4096 cycles.
  localparam int REFRESH_CYCLES         = 72;
  localparam int DEFAULT_REFRESH_CYCLES = 4096;

  localparam int RESET_CYCLES     = 16;
  localparam int COARSE_CYCLES    = 80;
  localparam int STEP_BACK_CYCLES = 16;
  localparam int FINE_CYCLES      = 80;
  localparam int WAKE_CYCLES      = 8;

  localparam real WRITE_ERROR_MAX = 2.0e-3;   // V
  localparam real WRITE_TIME_MAX  = 40000.0;  // ns, full-scale write from reset

  // STATE CODES
  // These mirror the sequencer's state register.
  localparam logic [4:0] IDLE      = 5'b0_0000;
  localparam logic [4:0] DONE      = 5'b0_0011;
  localparam logic [4:0] RESET     = 5'b1_0001;
  localparam logic [4:0] FINE      = 5'b1_0010;
  localparam logic [4:0] COARSE    = 5'b1_0100;
  localparam logic [4:0] STEP_BACK = 5'b1_1000;
  localparam logic [4:0] DECIDE    = 5'b1_0111;
  localparam logic [4:0] WAKE      = 5'b1_1011;
  localparam logic [4:0] REFRESH   = 5'b1_1110;

  localparam string PATH_UP   = "RESET DECIDE COARSE STEP_BACK FINE DONE";
  localparam string PATH_DOWN = "RESET DECIDE COARSE FINE DONE";
  localparam string PATH_ANY  = "";

  // DUT AND MODEL
  logic clk        = 1'b0;
  logic rst_n      = 1'b0;
  logic write      = 1'b0;
  logic refresh_en = 1'b0;
  logic comp;
  logic up, down, coarse, reset, busy, done, error, cmp_on;

  umatrim_seq #(.REFRESH_CYCLES(REFRESH_CYCLES)) dut (
    .clk, .rst_n, .write, .refresh_en, .comp,
    .up, .down, .coarse, .reset, .busy, .done, .error, .cmp_on
  );

  umatrim_analog_model model (.up, .down, .coarse, .reset, .cmp_on, .comp);

  // DEFAULT TIMER INSTANCE
  logic write_default      = 1'b0;
  logic refresh_en_default = 1'b0;
  logic comp_default;
  logic up_default, down_default, coarse_default, reset_default;
  logic busy_default, done_default, error_default, cmp_on_default;

  umatrim_seq dut_default (
    .clk, .rst_n, .write(write_default), .refresh_en(refresh_en_default), .comp(comp_default),
    .up(up_default), .down(down_default), .coarse(coarse_default), .reset(reset_default),
    .busy(busy_default), .done(done_default), .error(error_default), .cmp_on(cmp_on_default)
  );

  umatrim_analog_model model_default (
    .up(up_default), .down(down_default), .coarse(coarse_default), .reset(reset_default),
    .cmp_on(cmp_on_default), .comp(comp_default)
  );

  // CLOCK
  // The host may stop the clock in IDLE and in DONE, at either level.
  bit clock_running = 1'b1;

  always begin
    #(CLOCK_NS / 2.0);
    if (clock_running) clk = ~clk;
  end

  // BOOKKEEPING
  int    failures    = 0;
  int    checks      = 0;
  int    case_checks = 0;
  int    case_fails  = 0;
  string case_name   = "";

  task automatic check(input bit ok, input string what);
    checks++;
    case_checks++;
    if (!ok) begin
      failures++;
      case_fails++;
      $display("FAIL %s: %s (at %0.3f us)", case_name, what, $realtime / 1000.0);
    end
  endtask

  function automatic real magnitude(input real value);
    if (value < 0.0) return -value;
    return value;
  endfunction

  function automatic int to_cycles(input real span_ns);
    return $rtoi((span_ns + CLOCK_NS / 2.0) / CLOCK_NS);
  endfunction

  function automatic string state_name(input logic [4:0] code);
    string name;
    case (code)
      IDLE:      name = "IDLE";
      DONE:      name = "DONE";
      DECIDE:    name = "DECIDE";
      STEP_BACK: name = "STEP_BACK";
      COARSE:    name = "COARSE";
      REFRESH:   name = "REFRESH";
      RESET:     name = "RESET";
      WAKE:      name = "WAKE";
      FINE:      name = "FINE";
      default:   name = $sformatf("CODE%b", code);
    endcase
    return name;
  endfunction

  function automatic bit phases_off();
    return up === 1'b0 && down === 1'b0 && coarse === 1'b0 && reset === 1'b0;
  endfunction

  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so an
  // unknown is found by reduction XOR instead.
  function automatic bit outputs_known();
    return (^{up, down, coarse, reset, busy, done, error, cmp_on}) !== 1'bx;
  endfunction

  // STATE TRACE
  localparam int TRACE_DEPTH = 256;

  logic [4:0] trace_state [0:TRACE_DEPTH-1];
  real        trace_time  [0:TRACE_DEPTH-1];
  int         trace_count = 0;

  always @(dut.state) begin
    if (trace_count < TRACE_DEPTH) begin
      trace_state[trace_count] = dut.state;
      trace_time[trace_count]  = $realtime;
    end
    trace_count++;
  end

  function automatic int trace_find(input logic [4:0] code, input int from);
    for (int i = from; i < trace_count && i < TRACE_DEPTH; i++)
      if (trace_state[i] === code) return i;
    return -1;
  endfunction

  function automatic string trace_path(input int from);
    string path;
    path = "";
    for (int i = from; i < trace_count && i < TRACE_DEPTH; i++) begin
      if (path.len() == 0) path = state_name(trace_state[i]);
      else                 path = {path, " ", state_name(trace_state[i])};
    end
    return path;
  endfunction

  // Cycles spent in the state entered at trace entry index, or -1 if it was never left.
  function automatic int trace_cycles(input int index);
    if (index < 0 || index + 1 >= trace_count || index + 1 >= TRACE_DEPTH) return -1;
    return to_cycles(trace_time[index + 1] - trace_time[index]);
  endfunction

  // MONITORS
  // Sampled mid-cycle, away from the clock edge.
  int unknown_cycles    = 0;
  int overlap_cycles    = 0;
  int idle_phase_cycles = 0;
  int done_error_cycles = 0;
  int requests          = 0;
  int reset_rises       = 0;
  int done_falls        = 0;
  int done_in_coarse    = 0;
  int done_low_refresh  = 0;
  bit quiet             = 1'b0;
  int quiet_violations  = 0;
  int cmp_on_cycles     = 0;
  int cmp_on_off_edge   = 0;
  int gated_changes     = 0;
  int unclocked_sync    = 0;
  int done_core_edges   = 0;
  bit slipping          = 1'b0;

  function automatic bit legal_state(input logic [4:0] code);
    return code === IDLE || code === DONE || code === RESET || code === WAKE || code === DECIDE
        || code === COARSE || code === STEP_BACK || code === FINE || code === REFRESH;
  endfunction

  // The comparator is on in every legal state but IDLE and DONE.
  function automatic bit comparator_needed(input logic [4:0] code);
    return code !== IDLE && code !== DONE;
  endfunction

  // Registers on the gated clock that would take a new value at the next edge.
  function automatic bit gated_registers_move();
    return {dut.state_next, dut.count_next, dut.going_up_next, dut.refreshing_next,
            dut.done_next, dut.error_next, dut.timer_run_next, dut.comp_sync_next,
            dut.pending_sync_next}
       !== {dut.state, dut.count, dut.going_up, dut.refreshing, dut.done, dut.error,
            dut.timer_run, dut.comp_sync, dut.pending_sync};
  endfunction

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if (!outputs_known()) unknown_cycles++;
      if (legal_state(dut.state) && cmp_on !== comparator_needed(dut.state)) cmp_on_cycles++;
      if (dut.core_enable === 1'b0 && gated_registers_move()) gated_changes++;
      if ((up && down) || (coarse && !up && !down) || (reset && (up || down || coarse)))
        overlap_cycles++;
      if (!busy && !phases_off()) idle_phase_cycles++;
      if (done && error) done_error_cycles++;
      if (dut.write_request === 1'b1) requests++;
      if ((dut.state == COARSE || dut.state == STEP_BACK) && done === 1'b1) done_in_coarse++;
      if (dut.state == REFRESH && done !== 1'b1) done_low_refresh++;
    end
  end

  always @(posedge reset) reset_rises++;
  always @(negedge done)  done_falls++;

  always @(up or down or coarse or reset)
    if (quiet && !phases_off()) quiet_violations++;

  // cmp_on is a register output, so it moves only at a clock edge or in reset.
  realtime last_edge_ns = 0.0;

  always @(posedge clk) last_edge_ns = $realtime;

  always @(cmp_on)
    if (rst_n === 1'b1 && !slipping && $realtime != last_edge_ns) cmp_on_off_edge++;

  // The comp synchroniser must be clocked at every edge while the comparator is on.
  always @(posedge clk) begin
    if (rst_n === 1'b1 && cmp_on === 1'b1) begin
      #1;
      if (dut.core_clk !== 1'b1) unclocked_sync++;
    end
  end

  always @(posedge dut.core_clk)
    if (dut.state === DONE) done_core_edges++;

  task automatic start_case(input string name);
    case_name         = name;
    case_checks       = 0;
    case_fails        = 0;
    unknown_cycles    = 0;
    overlap_cycles    = 0;
    idle_phase_cycles = 0;
    done_error_cycles = 0;
    cmp_on_cycles     = 0;
    cmp_on_off_edge   = 0;
    gated_changes     = 0;
    unclocked_sync    = 0;
  endtask

  task automatic end_case();
    check(unknown_cycles == 0, $sformatf("an output was unknown in %0d cycles", unknown_cycles));
    check(overlap_cycles == 0,
          $sformatf("phase lines in a forbidden combination in %0d cycles", overlap_cycles));
    check(idle_phase_cycles == 0,
          $sformatf("a phase line asserted with busy low in %0d cycles", idle_phase_cycles));
    check(done_error_cycles == 0,
          $sformatf("done and error both high in %0d cycles", done_error_cycles));
    check(cmp_on_cycles == 0,
          $sformatf("cmp_on did not follow the state in %0d cycles", cmp_on_cycles));
    check(cmp_on_off_edge == 0,
          $sformatf("cmp_on moved away from a clock edge %0d times", cmp_on_off_edge));
    check(gated_changes == 0,
          $sformatf("a gated register was due to change with its clock off in %0d cycles",
                    gated_changes));
    check(unclocked_sync == 0,
          $sformatf("the comp synchroniser missed %0d edges with cmp_on high", unclocked_sync));
    $display("case %s: %0d of %0d checks failed", case_name, case_fails, case_checks);
  endtask

  // STIMULUS HELPERS
  task automatic tick();
    @(posedge clk);
    #1;
  endtask

  task automatic ticks(input int count);
    repeat (count) tick();
  endtask

  task automatic strobe(input real width_ns);
    write = 1'b1;
    #(width_ns);
    write = 1'b0;
  endtask

  task automatic wait_for_state(input logic [4:0] code, input int max_cycles, output bit found);
    found = 1'b0;
    for (int i = 0; i <= max_cycles; i++) begin
      if (dut.state === code) begin
        found = 1'b1;
        break;
      end
      tick();
    end
  endtask

  task automatic wait_for_busy(input logic level, input int max_cycles, output bit found);
    found = 1'b0;
    for (int i = 0; i <= max_cycles; i++) begin
      if (busy === level) begin
        found = 1'b1;
        break;
      end
      tick();
    end
  endtask

  task automatic pulse_reset();
    @(posedge clk);
    #40 rst_n = 1'b0;
    #500 rst_n = 1'b1;
    tick();
  endtask

  task automatic quiet_for(input int cycles, input string what);
    quiet_violations = 0;
    quiet = phases_off();
    check(quiet, {"a phase line is asserted ", what});
    quiet = 1'b1;
    ticks(cycles);
    quiet = 1'b0;
    check(quiet_violations == 0,
          $sformatf("a phase line rose %0d times %s", quiet_violations, what));
  endtask

  // WRITES
  real largest_error    = 0.0;
  real longest_write_ns = 0.0;
  real write_start_ns   = 0.0;
  real write_end_ns     = 0.0;
  bit  write_taken      = 1'b0;
  bit  write_finished   = 1'b0;

  // Strobes write at the given phase after a clock edge.
  task automatic start_write(input real target, input real phase_ns, input real width_ns);
    @(posedge clk);
    #(phase_ns);
    model.vtarget  = target;
    trace_count    = 0;
    write_start_ns = $realtime;
    strobe(width_ns);
  endtask

  task automatic wait_write_end();
    wait_for_busy(1'b0, 400, write_finished);
    write_end_ns = $realtime - 1.0;
  endtask

  task automatic finish_write();
    wait_for_state(RESET, 5, write_taken);
    wait_write_end();
  endtask

  task automatic write_to(input real target);
    start_write(target, 40.0, 5.0);
    finish_write();
  endtask

  // Checks a write that must succeed. An empty path accepts the up and the down path.
  task automatic check_write(input real target, input string path, input bit one_request);
    real   write_error;
    int    first;
    string seen;

    check(write_taken, "write request not taken within 5 cycles");
    check(write_finished, "write still busy after 100 us");
    check(done === 1'b1 && error === 1'b0,
          $sformatf("write to %0.4f V ended with done %b and error %b", target, done, error));
    check(busy === 1'b0 && phases_off(), "busy or a phase line asserted after the write");
    write_error = model.vout - target;
    if (magnitude(write_error) > largest_error) largest_error = magnitude(write_error);
    if (write_end_ns - write_start_ns > longest_write_ns)
      longest_write_ns = write_end_ns - write_start_ns;
    check(magnitude(write_error) <= WRITE_ERROR_MAX,
          $sformatf("write to %0.4f V is off by %+0.3f mV", target, write_error * 1.0e3));
    check(write_end_ns - write_start_ns <= WRITE_TIME_MAX,
          $sformatf("write to %0.4f V took %0.2f us", target,
                    (write_end_ns - write_start_ns) / 1000.0));

    first = trace_find(RESET, 0);
    seen  = trace_path(first < 0 ? 0 : first);
    if (path.len() == 0)
      check(seen == PATH_UP || seen == PATH_DOWN,
            $sformatf("write to %0.4f V went through %s", target, seen));
    else
      check(seen == path,
            $sformatf("write to %0.4f V went through %s, expected %s", target, seen, path));
    if (one_request)
      check(trace_cycles(first) == RESET_CYCLES,
            $sformatf("RESET lasted %0d cycles", trace_cycles(first)));
  endtask

  // The held value must not move in DONE, because no current may flow there.
  task automatic check_hold(input int cycles);
    real held;
    held = model.vout;
    ticks(cycles);
    check(magnitude(model.vout - held) < 1.0e-6,
          $sformatf("vout moved %+0.4f mV in DONE", (model.vout - held) * 1.0e3));
  endtask

  // Checks a write that must end in a timeout of the given phase.
  task automatic check_timeout(input string path, input logic [4:0] phase, input int cycles);
    int first;
    int entry;
    string seen;

    check(write_taken, "write request not taken within 5 cycles");
    check(write_finished, "sequencer still busy after 100 us");
    check(error === 1'b1, "error low after a timeout");
    check(done === 1'b0, "done high after a timeout");
    check(busy === 1'b0, "busy high after a timeout");
    check(phases_off(), "a phase line asserted after a timeout");
    first = trace_find(RESET, 0);
    seen  = trace_path(first < 0 ? 0 : first);
    check(seen == path, $sformatf("went through %s, expected %s", seen, path));
    entry = trace_find(phase, first < 0 ? 0 : first);
    check(trace_cycles(entry) == cycles,
          $sformatf("%s timed out after %0d cycles, expected %0d", state_name(phase),
                    trace_cycles(entry), cycles));
    quiet_for(40, "after a timeout");
    check(error === 1'b1 && busy === 1'b0, "error cleared or busy set while idle");
  endtask

  task automatic set_model(input real offset, input real lag_ns, input real rate_scale,
                           input real reset_level);
    model.offset      = offset;
    model.lag_ns      = lag_ns;
    model.rate_scale  = rate_scale;
    model.reset_level = reset_level;
    model.stuck       = 0;
  endtask

  task automatic nominal_model();
    set_model(0.3e-3, 250.0, 1.0, 0.55);
  endtask

  // Brings the sequencer into a state, leaving the sample point at its first cycle there.
  task automatic reach_state(input logic [4:0] code, output bit reached);
    reached = 1'b0;
    if (code == IDLE) begin
      pulse_reset();
      reached = dut.state === IDLE;
    end else if (code == REFRESH) begin
      refresh_en = 1'b1;
      write_to(1.0);
      model.vout = model.vout + 3.0e-3;
      wait_for_state(REFRESH, REFRESH_CYCLES + 20, reached);
    end else if (code == WAKE) begin
      refresh_en = 1'b1;
      write_to(1.0);
      wait_for_state(WAKE, REFRESH_CYCLES + 10, reached);
    end else begin
      start_write(1.0, 40.0, 5.0);
      wait_for_state(code, 400, reached);
    end
  endtask

  // CASES
  real targets_up [0:7] = '{0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.30, 1.40};
  real targets_back [0:4] = '{1.25, 1.05, 0.85, 0.7123, 1.3877};

  task automatic case_pattern();
    start_case("pattern_from_low_reset_level");
    nominal_model();
    pulse_reset();
    for (int i = 0; i < 8; i++) begin
      write_to(targets_up[i]);
      check_write(targets_up[i], PATH_UP, 1'b1);
    end
    for (int i = 0; i < 5; i++) begin
      write_to(targets_back[i]);
      check_write(targets_back[i], PATH_UP, 1'b1);
    end
    check_hold(40);
    end_case();
  endtask

  // At ff the reset level is near 1.15 V, so low targets are reached by coarse down.
  task automatic case_pattern_high_reset_level();
    start_case("pattern_from_high_reset_level");
    set_model(0.3e-3, 250.0, 1.48, 1.15);
    for (int i = 7; i >= 0; i--) begin
      write_to(targets_up[i]);
      if (targets_up[i] < 1.15) check_write(targets_up[i], PATH_DOWN, 1'b1);
      else                      check_write(targets_up[i], PATH_UP, 1'b1);
    end
    check_hold(40);
    nominal_model();
    end_case();
  endtask

  real variant_offsets [0:3] = '{-0.5e-3, 1.0e-3, 0.3e-3, 0.3e-3};
  real variant_lags    [0:3] = '{150.0, 300.0, 350.0, 200.0};
  real variant_rates   [0:3] = '{1.0, 1.0, 0.72, 1.48};

  task automatic case_comparator_variants();
    start_case("comparator_offset_lag_and_rate");
    for (int i = 0; i < 4; i++) begin
      set_model(variant_offsets[i], variant_lags[i], variant_rates[i], 0.55);
      write_to(0.70);
      check_write(0.70, PATH_UP, 1'b1);
      write_to(1.40);
      check_write(1.40, PATH_UP, 1'b1);
    end
    nominal_model();
    end_case();
  endtask

  // The first write after power-up starts with vout at the rail.
  task automatic case_full_scale_from_power_up();
    start_case("full_scale_from_power_up");
    set_model(0.3e-3, 350.0, 0.72, 0.55);
    model.vout = model.ceiling_v;
    pulse_reset();
    write_to(1.40);
    check_write(1.40, PATH_UP, 1'b1);
    nominal_model();
    model.vout = model.ceiling_v;
    pulse_reset();
    write_to(1.40);
    check_write(1.40, PATH_UP, 1'b1);
    end_case();
  endtask

  task automatic case_target_at_reset_level();
    start_case("target_at_reset_level");
    set_model(0.3e-3, 250.0, 1.0, 0.80);
    write_to(0.80);
    check_write(0.80, PATH_ANY, 1'b1);
    set_model(0.3e-3, 250.0, 1.0, 0.8006);
    write_to(0.80);
    check_write(0.80, PATH_ANY, 1'b1);
    nominal_model();
    end_case();
  endtask

  task automatic case_request_during_write();
    bit found;
    start_case("request_during_write");
    nominal_model();
    start_write(0.90, 40.0, 5.0);
    wait_for_state(COARSE, 40, found);
    check(found, "COARSE not reached");
    ticks(10);
    start_write(1.30, 90.0, 5.0);
    finish_write();
    check_write(1.30, PATH_UP, 1'b1);
    start_write(0.90, 40.0, 5.0);
    wait_for_state(FINE, 200, found);
    check(found, "FINE not reached");
    ticks(3);
    start_write(0.75, 200.0, 5.0);
    finish_write();
    check_write(0.75, PATH_UP, 1'b1);
    end_case();
  endtask

  // A comparator glitch just after the step back leaves a high sample in the synchroniser as
  // FINE begins. The fine phase must not take it for its own trip.
  task automatic case_glitch_after_step_back();
    bit found;
    start_case("comparator_glitch_after_step_back");
    nominal_model();
    start_write(1.0, 40.0, 5.0);
    wait_for_state(STEP_BACK, 200, found);
    check(found, "STEP_BACK not reached");
    found = 1'b0;
    for (int i = 0; i < 16 * 50 && !found; i++) begin
      #5;
      found = comp === 1'b0;
    end
    check(found, "comp did not fall in STEP_BACK");
    @(posedge clk);
    #150 model.stuck = 1;
    #200 model.stuck = 0;
    write_taken = 1'b1;
    wait_write_end();
    check_write(1.0, PATH_UP, 1'b1);
    end_case();
  endtask

  // TIMEOUT CASES
  task automatic case_coarse_timeouts();
    start_case("coarse_timeout");
    nominal_model();
    write_to(1.75);
    check_timeout("RESET DECIDE COARSE IDLE", COARSE, COARSE_CYCLES);
    write_to(0.05);
    check_timeout("RESET DECIDE COARSE IDLE", COARSE, COARSE_CYCLES);
    model.stuck = 1;
    write_to(1.0);
    check_timeout("RESET DECIDE COARSE IDLE", COARSE, COARSE_CYCLES);
    model.stuck = 2;
    write_to(1.0);
    check_timeout("RESET DECIDE COARSE IDLE", COARSE, COARSE_CYCLES);
    model.stuck = 0;
    write_to(1.0);
    check_write(1.0, PATH_UP, 1'b1);
    end_case();
  endtask

  task automatic case_step_back_timeouts();
    start_case("step_back_timeout");
    nominal_model();
    start_write(1.0, 40.0, 5.0);
    wait_for_state(STEP_BACK, 200, write_taken);
    model.stuck = 1;
    wait_write_end();
    check_timeout("RESET DECIDE COARSE STEP_BACK IDLE", STEP_BACK, STEP_BACK_CYCLES);
    model.stuck = 0;

    // A comparator lag of 2 us leaves the coarse phase 0.2 V past the target, more than the
    // step back can remove in its 16 cycles.
    set_model(0.3e-3, 2000.0, 1.0, 0.55);
    write_to(1.0);
    check_timeout("RESET DECIDE COARSE STEP_BACK IDLE", STEP_BACK, STEP_BACK_CYCLES);
    nominal_model();
    end_case();
  endtask

  task automatic case_fine_timeouts();
    start_case("fine_timeout");
    nominal_model();
    start_write(1.0, 40.0, 5.0);
    wait_for_state(FINE, 200, write_taken);
    model.stuck = 2;
    wait_write_end();
    check_timeout("RESET DECIDE COARSE STEP_BACK FINE IDLE", FINE, FINE_CYCLES);
    model.stuck = 0;

    // The target moves up 100 mV under the fine phase, which covers only 50 mV in 80 cycles.
    start_write(1.0, 40.0, 5.0);
    wait_for_state(FINE, 200, write_taken);
    model.vtarget = 1.1;
    wait_write_end();
    check_timeout("RESET DECIDE COARSE STEP_BACK FINE IDLE", FINE, FINE_CYCLES);
    end_case();
  endtask

  // REFRESH CASES
  real done_at_ns = 0.0;

  // Writes with refresh enabled, then waits for the refresh to start and end.
  task automatic write_then_refresh(input real target, input real drift, output int period,
                                    output bit refreshed, output bit finished);
    refresh_en = 1'b1;
    ticks(3);
    write_to(target);
    check_write(target, PATH_UP, 1'b1);
    done_at_ns = write_end_ns;
    trace_count      = 0;
    reset_rises      = 0;
    done_falls       = 0;
    done_in_coarse   = 0;
    done_low_refresh = 0;
    ticks(4);
    model.vout = model.vout + drift;
    wait_for_busy(1'b1, REFRESH_CYCLES + 10, refreshed);
    period = to_cycles($realtime - 1.0 - done_at_ns);
    wait_for_busy(1'b0, 600, finished);
  endtask

  task automatic check_refresh_end(input real target, input bit refreshed, input bit finished);
    check(refreshed, "no refresh started");
    check(finished, "refresh still busy after 150 us");
    check(done === 1'b1 && error === 1'b0,
          $sformatf("refresh ended with done %b and error %b", done, error));
    check(phases_off(), "a phase line asserted after the refresh");
    check(reset_rises == 0, "the refresh closed the reset switch");
    check(magnitude(model.vout - target) <= WRITE_ERROR_MAX,
          $sformatf("refresh left vout off by %+0.3f mV", (model.vout - target) * 1.0e3));
  endtask

  task automatic case_refresh_period();
    int period;
    bit refreshed, finished;
    start_case("refresh_period");
    nominal_model();
    write_then_refresh(1.0, 0.0, period, refreshed, finished);
    check(period == REFRESH_CYCLES,
          $sformatf("refresh started %0d cycles after done, expected %0d", period,
                    REFRESH_CYCLES));
    check_refresh_end(1.0, refreshed, finished);
    check(trace_path(0) == "WAKE DECIDE REFRESH FINE DONE",
          $sformatf("refresh went through %s", trace_path(0)));
    check(done_falls == 0, "done fell during a refresh");

    // The timer starts again from DONE.
    done_at_ns  = $realtime - 1.0;
    trace_count = 0;
    wait_for_busy(1'b1, REFRESH_CYCLES + 10, refreshed);
    period = to_cycles($realtime - 1.0 - done_at_ns);
    check(period == REFRESH_CYCLES,
          $sformatf("second refresh started %0d cycles after done", period));
    wait_for_busy(1'b0, 600, finished);
    check_refresh_end(1.0, refreshed, finished);
    refresh_en = 1'b0;
    end_case();
  endtask

  task automatic case_refresh_drift();
    int period;
    bit refreshed, finished;
    start_case("refresh_after_drift");
    nominal_model();
    write_then_refresh(0.85, -3.0e-3, period, refreshed, finished);
    check_refresh_end(0.85, refreshed, finished);
    check(trace_path(0) == "WAKE DECIDE FINE DONE",
          $sformatf("refresh from below went through %s", trace_path(0)));
    check(done_falls == 0, "done fell during a refresh from below");
    write_then_refresh(1.25, 3.0e-3, period, refreshed, finished);
    check_refresh_end(1.25, refreshed, finished);
    check(trace_path(0) == "WAKE DECIDE REFRESH FINE DONE",
          $sformatf("refresh from above went through %s", trace_path(0)));
    check(done_falls == 0, "done fell during a refresh from above");
    refresh_en = 1'b0;
    end_case();
  endtask

  // A supply step moves the held value by 100 mV, twice what a fine phase can cover.
  task automatic case_refresh_supply_step();
    int period, entry;
    bit refreshed, finished;
    start_case("refresh_after_supply_step");
    nominal_model();
    write_then_refresh(1.0, 0.1, period, refreshed, finished);
    check_refresh_end(1.0, refreshed, finished);
    check(trace_path(0) == "WAKE DECIDE REFRESH DECIDE COARSE FINE DONE",
          $sformatf("refresh after +100 mV went through %s", trace_path(0)));
    entry = trace_find(REFRESH, 0);
    check(trace_cycles(entry) == FINE_CYCLES,
          $sformatf("REFRESH lasted %0d cycles", trace_cycles(entry)));
    check(done_low_refresh == 0, "done low during the fine phase of the refresh");
    check(done_in_coarse == 0, $sformatf("done high in %0d coarse cycles", done_in_coarse));
    check(done_falls == 1, $sformatf("done fell %0d times", done_falls));

    write_then_refresh(1.0, -0.1, period, refreshed, finished);
    check_refresh_end(1.0, refreshed, finished);
    check(trace_path(0) == "WAKE DECIDE FINE DECIDE COARSE STEP_BACK FINE DONE",
          $sformatf("refresh after -100 mV went through %s", trace_path(0)));
    entry = trace_find(FINE, 0);
    check(trace_cycles(entry) == FINE_CYCLES,
          $sformatf("the refresh's FINE lasted %0d cycles", trace_cycles(entry)));
    check(done_in_coarse == 0, $sformatf("done high in %0d coarse cycles", done_in_coarse));
    check(done_falls == 1, $sformatf("done fell %0d times", done_falls));
    refresh_en = 1'b0;
    end_case();
  endtask

  // A refresh that cannot finish must still end in error, never in a hang.
  task automatic case_refresh_stuck_comparator();
    int period;
    bit refreshed, finished;
    start_case("refresh_with_stuck_comparator");
    nominal_model();
    refresh_en = 1'b1;
    write_to(1.0);
    check_write(1.0, PATH_UP, 1'b1);
    trace_count = 0;
    reset_rises = 0;
    model.stuck = 1;
    wait_for_busy(1'b1, REFRESH_CYCLES + 10, refreshed);
    wait_for_busy(1'b0, 600, finished);
    check(refreshed && finished, "refresh did not start or did not end");
    check(trace_path(0) == "WAKE DECIDE REFRESH DECIDE COARSE IDLE",
          $sformatf("went through %s", trace_path(0)));
    check(error === 1'b1 && done === 1'b0 && busy === 1'b0,
          $sformatf("ended with error %b, done %b, busy %b", error, done, busy));
    check(reset_rises == 0, "the refresh closed the reset switch");
    quiet_for(40, "after a failed refresh");
    model.stuck = 0;
    refresh_en  = 1'b0;
    end_case();
  endtask

  task automatic case_refresh_disabled();
    bit refreshed;
    real start_ns;
    start_case("refresh_disabled");
    nominal_model();
    refresh_en = 1'b0;
    write_to(1.0);
    check_write(1.0, PATH_UP, 1'b1);
    trace_count = 0;
    wait_for_busy(1'b1, 4 * REFRESH_CYCLES, refreshed);
    check(!refreshed && trace_count == 0, "a refresh ran with refresh_en low");

    // The timer starts from zero when refresh_en rises, behind its two-flop synchroniser.
    @(posedge clk);
    #40 refresh_en = 1'b1;
    start_ns = $realtime;
    ticks(REFRESH_CYCLES / 2);
    refresh_en = 1'b0;
    ticks(5);
    check(busy === 1'b0, "refresh started early");
    @(posedge clk);
    #40 refresh_en = 1'b1;
    start_ns = $realtime;
    wait_for_busy(1'b1, REFRESH_CYCLES + 10, refreshed);
    check(refreshed && $realtime - 1.0 - start_ns > (REFRESH_CYCLES + 1) * CLOCK_NS
          && $realtime - 1.0 - start_ns <= (REFRESH_CYCLES + 2) * CLOCK_NS,
          $sformatf("refresh started %0.1f cycles after refresh_en rose",
                    ($realtime - 1.0 - start_ns) / CLOCK_NS));
    refresh_en = 1'b0;
    wait_for_busy(1'b0, 600, refreshed);
    check(done === 1'b1 && error === 1'b0, "refresh did not end in DONE");
    end_case();
  endtask

  // refresh_en falls near the timer's terminal count. Either a refresh runs or none does.
  task automatic case_refresh_enable_at_terminal();
    bit found;
    start_case("refresh_enable_falls_at_terminal_count");
    nominal_model();
    for (int shift = -3; shift <= 2; shift++) begin
      refresh_en = 1'b1;
      ticks(3);
      write_to(1.0);
      check_write(1.0, PATH_UP, 1'b1);
      trace_count = 0;
      ticks(REFRESH_CYCLES - 1 + shift - 1);
      #(37.0 + 50.0 * (shift + 3));
      refresh_en = 1'b0;
      wait_for_busy(1'b0, 600, found);
      ticks(2 * REFRESH_CYCLES);
      check(done === 1'b1 && error === 1'b0 && busy === 1'b0,
            $sformatf("shift %0d: ended with done %b, error %b, busy %b", shift, done, error,
                      busy));
      check(trace_count == 0 || trace_path(0) == "WAKE DECIDE REFRESH FINE DONE",
            $sformatf("shift %0d: went through %s", shift, trace_path(0)));
    end
    end_case();
  endtask

  task automatic case_refresh_default_period();
    bit found;
    real done_ns;
    int period;
    start_case("refresh_period_default_timer");
    model.active = 1'b0;
    model_default.active = 1'b1;
    model_default.vtarget = 1.0;
    refresh_en_default = 1'b1;
    @(posedge clk);
    #40 write_default = 1'b1;
    #5 write_default = 1'b0;
    found = 1'b0;
    for (int i = 0; i < 400 && !found; i++) begin
      tick();
      found = busy_default === 1'b0 && done_default === 1'b1;
    end
    check(found, "the default-timer sequencer did not reach DONE");
    done_ns = $realtime - 1.0;
    found = 1'b0;
    for (int i = 0; i < DEFAULT_REFRESH_CYCLES + 10 && !found; i++) begin
      tick();
      found = busy_default === 1'b1;
    end
    period = to_cycles($realtime - 1.0 - done_ns);
    check(found && period == DEFAULT_REFRESH_CYCLES,
          $sformatf("refresh started %0d cycles after done, expected %0d", period,
                    DEFAULT_REFRESH_CYCLES));
    found = 1'b0;
    for (int i = 0; i < 600 && !found; i++) begin
      tick();
      found = busy_default === 1'b0;
    end
    check(found && done_default === 1'b1 && error_default === 1'b0,
          "the default-timer refresh did not end in DONE");
    check(magnitude(model_default.vout - 1.0) <= WRITE_ERROR_MAX,
          $sformatf("default-timer refresh left vout off by %+0.3f mV",
                    (model_default.vout - 1.0) * 1.0e3));
    refresh_en_default = 1'b0;
    model_default.active = 1'b0;
    model.active = 1'b1;
    end_case();
  endtask

  // HOLD MODE
  realtime cmp_on_rise_ns = 0.0;
  realtime cmp_on_fall_ns = 0.0;

  always @(posedge cmp_on) cmp_on_rise_ns = $realtime;
  always @(negedge cmp_on) cmp_on_fall_ns = $realtime;

  // The comparator is on from the first cycle of RESET or WAKE to the last cycle before DONE
  // or IDLE, and the gated clock rests in DONE but for the edge that clears the synchroniser
  // and the one that starts the refresh.
  task automatic case_comparator_window();
    int  entry;
    bit  refreshed, finished;
    start_case("comparator_on_window");
    nominal_model();
    refresh_en = 1'b1;
    ticks(3);
    write_to(1.0);
    check_write(1.0, PATH_UP, 1'b1);
    entry = trace_find(RESET, 0);
    check(entry >= 0 && cmp_on_rise_ns == trace_time[entry],
          "cmp_on did not rise with the write's RESET");
    entry = trace_find(DONE, 0);
    check(entry >= 0 && cmp_on_fall_ns == trace_time[entry], "cmp_on did not fall with DONE");
    check(cmp_on === 1'b0 && comp === 1'b0, "the comparator is on in DONE");

    trace_count     = 0;
    done_core_edges = 0;
    wait_for_busy(1'b1, REFRESH_CYCLES + 10, refreshed);
    check(done_core_edges <= 3,
          $sformatf("the gated clock ran at %0d edges of one DONE period", done_core_edges));
    $display("gated clock edges in one DONE period: %0d of %0d", done_core_edges,
             REFRESH_CYCLES);
    wait_for_busy(1'b0, 600, finished);
    check(refreshed && finished && done === 1'b1, "the refresh did not end in DONE");
    check(trace_path(0) == "WAKE DECIDE REFRESH FINE DONE" || trace_path(0) == "WAKE DECIDE FINE DONE",
          $sformatf("refresh went through %s", trace_path(0)));
    check(trace_state[0] === WAKE && cmp_on_rise_ns == trace_time[0],
          "cmp_on did not rise with WAKE");
    check(trace_cycles(0) == WAKE_CYCLES, $sformatf("WAKE lasted %0d cycles", trace_cycles(0)));
    check(cmp_on_fall_ns == trace_time[trace_count - 1], "cmp_on did not fall with DONE");

    // A timeout leaves the comparator off.
    refresh_en = 1'b0;
    write_to(1.75);
    check_timeout("RESET DECIDE COARSE IDLE", COARSE, COARSE_CYCLES);
    check(cmp_on === 1'b0 && comp === 1'b0, "the comparator is on after a timeout");
    write_to(1.0);
    check_write(1.0, PATH_UP, 1'b1);
    end_case();
  endtask

  // The last fine phase ended with comp high. After a long hold, a write from a reset level
  // below its target must still start upward.
  task automatic case_write_after_long_hold();
    bit refreshed, finished;
    start_case("write_after_long_hold");
    set_model(0.3e-3, 250.0, 1.0, 0.85);
    refresh_en = 1'b0;
    write_to(1.0);
    check_write(1.0, PATH_UP, 1'b1);
    ticks(4000);
    write_to(1.40);
    check_write(1.40, PATH_UP, 1'b1);

    // The same after a refresh from above, whose fine phase also ends with comp high.
    refresh_en = 1'b1;
    ticks(3);
    write_to(1.0);
    check_write(1.0, PATH_UP, 1'b1);
    model.vout = model.vout + 3.0e-3;
    wait_for_busy(1'b1, REFRESH_CYCLES + 10, refreshed);
    wait_for_busy(1'b0, 600, finished);
    check(refreshed && finished && done === 1'b1, "the refresh did not end in DONE");
    refresh_en = 1'b0;
    ticks(4000);
    write_to(1.40);
    check_write(1.40, PATH_UP, 1'b1);
    nominal_model();
    end_case();
  endtask

  // The host stops the clock at the given level just after an edge.
  task automatic stop_clock(input logic level);
    if (level) @(posedge clk);
    else       @(negedge clk);
    #1 clock_running = 1'b0;
  endtask

  // A strobe given while the clock is stopped must start a write once the clock runs again.
  task automatic write_with_clock_stopped(input real target, input logic level,
                                          input real stopped_ns);
    string where;
    where = $sformatf("in %s with the clock stopped %s", state_name(dut.state),
                      level ? "high" : "low");
    stop_clock(level);
    quiet_violations = 0;
    quiet = 1'b1;
    check(cmp_on === 1'b0 && comp === 1'b0 && busy === 1'b0, {"the comparator is on ", where});
    #(stopped_ns / 2.0);
    model.vtarget = target;
    strobe(5.0);
    #(stopped_ns / 2.0);
    quiet = 1'b0;
    check(quiet_violations == 0 && busy === 1'b0 && cmp_on === 1'b0,
          {"the sequencer moved ", where});
    trace_count    = 0;
    write_start_ns = $realtime;
    clock_running  = 1'b1;
    finish_write();
    check_write(target, PATH_UP, 1'b1);
  endtask

  task automatic case_clock_stopped();
    start_case("clock_stopped_in_done_and_idle");
    refresh_en = 1'b0;

    // DONE, with the stale-sample case of a long hold after a fine phase that ended above
    set_model(0.3e-3, 250.0, 1.0, 0.85);
    write_to(1.0);
    check_write(1.0, PATH_UP, 1'b1);
    write_with_clock_stopped(1.40, 1'b1, 1.0e6);
    write_with_clock_stopped(0.90, 1'b0, 20.0e3);
    nominal_model();

    // IDLE after a timeout
    write_to(1.75);
    check_timeout("RESET DECIDE COARSE IDLE", COARSE, COARSE_CYCLES);
    write_with_clock_stopped(1.20, 1'b0, 20.0e3);

    // IDLE after reset
    pulse_reset();
    write_with_clock_stopped(1.10, 1'b1, 20.0e3);
    end_case();
  endtask

  // REQUESTS AROUND A REFRESH
  // A request must clear the refresh, so the write goes RESET, DECIDE, COARSE as from rest.
  task automatic check_request_path(input string where);
    int    first;
    string seen;
    first = -1;
    for (int i = 0; i < trace_count && i < TRACE_DEPTH; i++)
      if (trace_state[i] === RESET && trace_time[i] >= write_start_ns) begin
        first = i;
        break;
      end
    if (first < 0) seen = "no RESET";
    else           seen = trace_path(first);
    check(seen == PATH_UP, $sformatf("request %s went through %s", where, seen));
  endtask

  task automatic case_request_during_refresh();
    bit found;
    start_case("request_during_refresh");
    nominal_model();

    // In REFRESH
    refresh_en = 1'b1;
    write_to(0.70);
    model.vout = model.vout + 10.0e-3;
    wait_for_state(REFRESH, REFRESH_CYCLES + 20, found);
    check(found, "no REFRESH state reached");
    ticks(4);
    trace_count    = 0;
    write_start_ns = $realtime;
    model.vtarget  = 1.40;
    strobe(5.0);
    finish_write();
    check_request_path("in REFRESH");
    check_write(1.40, PATH_ANY, 1'b1);

    // In the fine phase of a refresh
    write_to(0.70);
    model.vout = model.vout - 10.0e-3;
    ticks(REFRESH_CYCLES - 2);
    wait_for_state(FINE, 20, found);
    check(found, "no refresh fine phase reached");
    ticks(4);
    trace_count    = 0;
    write_start_ns = $realtime;
    model.vtarget  = 1.40;
    strobe(5.0);
    finish_write();
    check_request_path("in the fine phase of a refresh");
    check_write(1.40, PATH_ANY, 1'b1);
    refresh_en = 1'b0;
    end_case();
  endtask

  task automatic case_request_after_refresh();
    bit found;
    start_case("request_after_refresh");
    nominal_model();
    refresh_en = 1'b1;
    write_to(0.70);
    wait_for_busy(1'b1, REFRESH_CYCLES + 10, found);
    wait_for_busy(1'b0, 600, found);
    check(found && done === 1'b1, "refresh did not end in DONE");
    refresh_en = 1'b0;
    #60;
    trace_count    = 0;
    write_start_ns = $realtime;
    model.vtarget  = 1.40;
    strobe(5.0);
    finish_write();
    check_request_path("just after a refresh");
    check_write(1.40, PATH_ANY, 1'b1);
    end_case();
  endtask

  // The strobe is moved over the cycles around the one in which the refresh starts.
  task automatic case_request_at_refresh_start();
    real terminal_ns;
    start_case("request_at_refresh_start");
    nominal_model();
    for (int shift = -5; shift <= 1; shift++) begin
      refresh_en = 1'b1;
      ticks(3);
      write_to(0.70);
      check_write(0.70, PATH_UP, 1'b1);
      terminal_ns = write_end_ns + REFRESH_CYCLES * CLOCK_NS;
      #(terminal_ns + shift * CLOCK_NS + 10.0 - $realtime);
      trace_count    = 0;
      write_start_ns = $realtime;
      model.vtarget  = 1.40;
      strobe(5.0);
      finish_write();
      refresh_en = 1'b0;
      check_request_path($sformatf("%0d cycles from the refresh's start", shift));
      check_write(1.40, PATH_ANY, 1'b1);
    end
    end_case();
  endtask

  // RESET MID-WRITE
  logic [4:0] busy_states [0:7] = '{RESET, DECIDE, COARSE, STEP_BACK, FINE, DONE, WAKE, REFRESH};

  task automatic case_reset_mid_write();
    bit reached;
    start_case("reset_mid_write");
    nominal_model();
    for (int i = 0; i < 8; i++) begin
      reach_state(busy_states[i], reached);
      check(reached, $sformatf("%s not reached", state_name(busy_states[i])));
      #36 rst_n = 1'b0;
      #0.1;
      check(phases_off() && busy === 1'b0 && done === 1'b0 && error === 1'b0,
            $sformatf("outputs %b%b%b%b%b%b%b (up down coarse reset busy done error) %s",
                      up, down, coarse, reset, busy, done, error,
                      {"just after rst_n fell in ", state_name(busy_states[i])}));
      quiet = 1'b1;
      quiet_violations = 0;
      ticks(4);
      #100 rst_n = 1'b1;
      ticks(4);
      quiet = 1'b0;
      check(quiet_violations == 0 && dut.state === IDLE && outputs_known(),
            $sformatf("not idle with outputs known after a reset in %s",
                      state_name(busy_states[i])));
      refresh_en = 1'b0;
      write_to(1.10);
      check_write(1.10, PATH_UP, 1'b1);
    end
    end_case();
  endtask

  // WRITE STROBES
  real strobe_phases [0:9] = '{0.0, 0.5, 3.0, 60.0, 124.0, 125.0, 126.0, 200.0, 245.0, 249.0};

  task automatic case_short_strobes();
    start_case("short_strobe");
    nominal_model();
    for (int i = 0; i < 10; i++) begin
      start_write(i % 2 ? 0.95 : 1.15, strobe_phases[i], 5.0);
      finish_write();
      check_write(i % 2 ? 0.95 : 1.15, PATH_UP, 1'b1);
    end
    start_write(1.05, 0.0, 1.0);
    finish_write();
    check_write(1.05, PATH_UP, 1'b1);
    start_write(0.85, 249.5, 1.0);
    finish_write();
    check_write(0.85, PATH_UP, 1'b1);
    end_case();
  endtask

  // Strobes less than three cycles apart always make one request, and strobes more than four
  // cycles apart always make two.
  real merge_spacing [0:5] = '{1.0, 2.5, 2.9, 4.1, 4.5, 6.0};
  real merge_phases  [0:5] = '{10.0, 130.0, 240.0, 10.0, 130.0, 240.0};

  task automatic case_merge_window();
    int expected;
    start_case("strobe_merge_window");
    nominal_model();
    for (int i = 0; i < 6; i++) begin
      expected = merge_spacing[i] < 3.0 ? 1 : 2;
      requests = 0;
      start_write(1.0, merge_phases[i], 5.0);
      #(merge_spacing[i] * CLOCK_NS - 5.0);
      strobe(5.0);
      finish_write();
      check(requests == expected,
            $sformatf("strobes %0.1f cycles apart made %0d requests, expected %0d",
                      merge_spacing[i], requests, expected));
      check_write(1.0, PATH_UP, expected == 1);
    end
    end_case();
  endtask

  task automatic case_strobe_across_reset();
    start_case("strobe_held_across_reset_release");
    nominal_model();
    write_to(1.0);
    @(posedge clk);
    #60 rst_n = 1'b0;
    #1000 write = 1'b1;
    #1000 rst_n = 1'b1;
    trace_count    = 0;
    write_start_ns = $realtime;
    model.vtarget  = 1.20;
    #1000 write = 1'b0;
    wait_for_state(RESET, 10, write_taken);
    wait_for_busy(1'b0, 400, write_finished);
    write_end_ns = $realtime - 1.0;
    check(write_taken, "a write held high across the release of rst_n was not taken");
    if (write_taken) check_write(1.20, PATH_UP, 1'b1);
    end_case();
  endtask

  task automatic case_strobe_within_reset();
    start_case("strobe_within_reset");
    nominal_model();
    write_to(1.0);
    @(posedge clk);
    #60 rst_n = 1'b0;
    #500 strobe(5.0);
    #500 rst_n = 1'b1;
    trace_count = 0;
    ticks(20);
    check(trace_count == 0 && busy === 1'b0 && done === 1'b0 && error === 1'b0,
          "a strobe that ended within reset started a write or left a flag");
    write_to(1.0);
    check_write(1.0, PATH_UP, 1'b1);
    end_case();
  endtask

  // STATE SLIP
  logic [4:0] every_state [0:8] = '{IDLE, RESET, DECIDE, COARSE, STEP_BACK, FINE, DONE, WAKE, REFRESH};

  // One bit of the state register is flipped just after an edge, as a flop that caught a wrong
  // value would. No current or reset may follow, and error must rise at the next edge.
  task automatic case_state_slip();
    logic [4:0] slipped;
    bit reached;
    start_case("state_slip");
    nominal_model();
    for (int i = 0; i < 9; i++) begin
      for (int bit_index = 0; bit_index < 5; bit_index++) begin
        reach_state(every_state[i], reached);
        check(reached, $sformatf("%s not reached", state_name(every_state[i])));
        if (every_state[i] == COARSE || every_state[i] == FINE) ticks(4);
        slipping = 1'b1;
        dut.state[bit_index] = ~dut.state[bit_index];
        slipped = dut.state;
        #1;
        check(^slipped === 1'b1,
              $sformatf("bit %0d slip in %s gave the even code %b", bit_index,
                        state_name(every_state[i]), slipped));
        check(phases_off(),
              $sformatf("bit %0d slip in %s: phase lines %b%b%b%b (up down coarse reset)",
                        bit_index, state_name(every_state[i]), up, down, coarse, reset));
        tick();
        slipping = 1'b0;
        check(dut.state === IDLE && error === 1'b1 && done === 1'b0 && busy === 1'b0,
              $sformatf("bit %0d slip in %s: next state %s, error %b, done %b, busy %b",
                        bit_index, state_name(every_state[i]), state_name(dut.state), error, done,
                        busy));
        quiet_for(20, $sformatf("after a bit %0d slip in %s", bit_index,
                                state_name(every_state[i])));
        refresh_en = 1'b0;
      end
    end
    end_case();
  endtask

  // RUN
  initial begin
    model_default.active = 1'b0;
    #300 rst_n = 1'b1;
    ticks(4);

    case_pattern();
    case_pattern_high_reset_level();
    case_comparator_variants();
    case_full_scale_from_power_up();
    case_target_at_reset_level();
    case_request_during_write();
    case_glitch_after_step_back();
    case_coarse_timeouts();
    case_step_back_timeouts();
    case_fine_timeouts();
    case_refresh_period();
    case_refresh_drift();
    case_refresh_supply_step();
    case_refresh_stuck_comparator();
    case_refresh_disabled();
    case_refresh_enable_at_terminal();
    case_refresh_default_period();
    case_comparator_window();
    case_write_after_long_hold();
    case_clock_stopped();
    case_request_during_refresh();
    case_request_after_refresh();
    case_request_at_refresh_start();
    case_reset_mid_write();
    case_short_strobes();
    case_merge_window();
    case_strobe_across_reset();
    case_strobe_within_reset();
    case_state_slip();

    $display("largest write error: %0.3f mV", largest_error * 1.0e3);
    $display("longest write: %0.2f us", longest_write_ns / 1000.0);
    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A wait that never ends would leave no figure, so the run stops with an error instead.
  initial begin
    #50ms;
    $fatal(1, "testbench watchdog expired");
  end

endmodule
