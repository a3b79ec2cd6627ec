// Sequencer testbench against a cycle model
`timescale 1ns / 1ps

module bearf_seq_tb;

  localparam real PERIOD = 20.0;
  localparam int RANDOM_CYCLES = 20000;
  localparam int SEED_COUNT = 3;
  localparam int REPORT_EVERY = 5000;
  localparam int WAIT_LIMIT = 60;
  localparam int CYCLE_LIMIT = 70000;
  localparam int MAX_MESSAGES = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sleep = 1'b0;
  logic act_en;
  logic ret_en;
  logic clamp;
  logic ready;

  int failures = 0;
  int cycles = 0;
  int seed;
  int random_state;

  bearf_seq dut (
      .clk   (clk),
      .rst_n (rst_n),
      .sleep (sleep),
      .act_en(act_en),
      .ret_en(ret_en),
      .clamp (clamp),
      .ready (ready)
  );

  // Rise at 10 ns and every 20 ns after, fall every 20 ns from 20 ns
  always #(PERIOD / 2) clk = !clk;

  always @(posedge clk) cycles++;

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_MESSAGES) $display("mismatch at %0t ps: %s", $time, message);
  endtask

  // Reference model
  // The model counts falling edges of the gated clock in each phase of the
  // power sequence, and moves a two-stage synchroniser only on the rising edges
  // that the clock gate lets through.

  typedef enum {POWER_UP, ON, ENTRY, OFF, WAKE} phase_t;

  phase_t model_phase;
  int     model_step;
  logic   model_sync_first;
  logic   model_sync_second;
  logic   model_gate_open;
  logic   model_act_en;
  logic   model_ret_en;
  logic   model_clamp;
  logic   model_ready;

  function automatic void model_outputs();
    model_act_en = 1'b1;
    model_ret_en = 1'b0;
    model_clamp  = 1'b1;
    case (model_phase)
      ON:    model_clamp = 1'b0;
      ENTRY: model_act_en = (model_step < 2);
      OFF: begin
        model_act_en = 1'b0;
        model_ret_en = 1'b1;
      end
      WAKE:  model_act_en = (model_step >= 2);
      default: ;
    endcase
    model_ready = !model_clamp;
  endfunction

  function automatic void model_reset();
    model_phase       = POWER_UP;
    model_step        = 0;
    model_sync_first  = 1'b0;
    model_sync_second = 1'b0;
    model_outputs();
  endfunction

  // Let one rising edge through the gate, or not
  function automatic void model_rise(input logic sleep_now, input logic in_reset);
    model_gate_open = !(model_phase == OFF && sleep_now);
    if (in_reset) begin
      model_sync_first  = 1'b0;
      model_sync_second = 1'b0;
    end else if (model_gate_open) begin
      model_sync_second = model_sync_first;
      model_sync_first  = sleep_now;
    end
  endfunction

  // Move the power sequence on one falling edge
  function automatic void model_fall();
    if (!model_gate_open) return;
    model_step++;
    case (model_phase)
      POWER_UP: if (model_step == 3) model_phase = ON;
      ON: if (model_sync_second) begin
        model_phase = ENTRY;
        model_step  = 1;
      end
      ENTRY: if (model_step == 3) model_phase = OFF;
      OFF: if (!model_sync_second) begin
        model_phase = WAKE;
        model_step  = 1;
      end
      WAKE: if (model_step == 4) model_phase = ON;
      default: ;
    endcase
    model_outputs();
  endfunction

  // Model clocking and comparison

  int  entries = 0;
  int  wakeups = 0;
  int  resets = 0;
  int  stopped_cycles = 0;
  int  sleep_during_wake = 0;
  int  short_sleeps = 0;
  real last_fall = -1.0;
  real last_reset = -1.0;

  task automatic compare(input string where);
    if ({act_en, ret_en, clamp, ready} !== {model_act_en, model_ret_en, model_clamp, model_ready})
      fail($sformatf("%s: act_en ret_en clamp ready are %b%b%b%b, model %b%b%b%b", where,
                     act_en, ret_en, clamp, ready,
                     model_act_en, model_ret_en, model_clamp, model_ready));
  endtask

  always @(posedge clk) begin
    model_rise(sleep, !rst_n);
    if (model_phase == OFF && !model_gate_open) stopped_cycles++;
    #1;
    if (dut.gated_clk !== model_gate_open)
      fail($sformatf("gated clock is %b, model gate %b", dut.gated_clk, model_gate_open));
    compare("after rising edge");
  end

  phase_t phase_before;

  always @(negedge clk) begin
    last_fall = $realtime;
    phase_before = model_phase;
    if (rst_n) model_fall();
    if (phase_before == ON && model_phase == ENTRY) entries++;
    if (phase_before == OFF && model_phase == WAKE) wakeups++;
    if (model_phase == WAKE && sleep) sleep_during_wake++;
    #1;
    compare("after falling edge");
  end

  always @(negedge rst_n) begin
    last_reset = $realtime;
    model_reset();
    resets++;
    #1;
    compare("after reset");
  end

  // Rules that hold whatever the model says

  // Sample between edges
  initial begin
    #0.5;
    forever begin
      if (act_en && ret_en) fail("act_en and ret_en both on");
      if ((!act_en || ret_en) && !clamp) fail("clamp off while a header is off or ret_en on");
      if (ready !== !clamp) fail("ready is not the inverse of clamp");
      #1;
    end
  end

  // Change outputs only at a falling edge or at reset
  always @(act_en or ret_en or clamp or ready) begin
    if ($realtime > 0 && $realtime != last_fall && $realtime != last_reset)
      fail("an output changed away from a falling clock edge");
  end

  // Check ret_en by the fourth rising edge after ready falls
  int   rises_since_ready_fell = -1;
  logic retained_since_ready_fell;

  always @(negedge ready) begin
    if (rst_n) begin
      rises_since_ready_fell = 0;
      retained_since_ready_fell = 1'b0;
    end
  end

  always @(posedge ret_en) retained_since_ready_fell = 1'b1;

  always @(negedge rst_n) rises_since_ready_fell = -1;

  always @(posedge clk) begin
    if (rises_since_ready_fell >= 0) begin
      rises_since_ready_fell++;
      if (rises_since_ready_fell == 4) begin
        if (!retained_since_ready_fell) fail("ret_en not on by the fourth rising edge after ready fell");
        rises_since_ready_fell = -1;
      end
    end
  end

  // Stimulus
  // Inputs move only 1 ns or more away from a clock edge, where the model's
  // sampling is exact.

  function automatic int draw(input int largest);
    return $unsigned($random(random_state)) % (largest + 1);
  endfunction

  task automatic wait_rises(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Wait for the next rising edge, then offset ns more
  task automatic after_rise(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic set_sleep(input logic value, input real offset);
    after_rise(offset);
    sleep = value;
  endtask

  task automatic pulse_reset(input real offset, input int length);
    after_rise(offset);
    rst_n = 1'b0;
    wait_rises(length);
    #(5.0);
    rst_n = 1'b1;
  endtask

  typedef enum {ACT_EN, RET_EN, CLAMP, READY} output_t;

  function automatic logic output_value(input output_t which);
    case (which)
      ACT_EN:  return act_en;
      RET_EN:  return ret_en;
      CLAMP:   return clamp;
      default: return ready;
    endcase
  endfunction

  // Wait for an output to reach a value, checking after each falling edge
  task automatic wait_output(input output_t which, input logic value);
    int count = 0;
    while (output_value(which) !== value && count < WAIT_LIMIT) begin
      @(negedge clk);
      #0.1;
      count++;
    end
    if (output_value(which) !== value)
      fail($sformatf("%s not %b within %0d cycles", which.name(), value, WAIT_LIMIT));
  endtask

  // Time an output edge against the falling edge it is expected at
  task automatic expect_edge_at(input output_t which, input logic value, input real expected);
    wait_output(which, value);
    if (last_fall != expected)
      fail($sformatf("%s %b at %0.1f ns, expected at %0.1f ns", which.name(), value, last_fall, expected));
  endtask

  task automatic directed();
    real start;

    // Release reset in the low phase at 45 ns
    $display("directed: reset release");
    #1 rst_n = 1'b0;
    #44 rst_n = 1'b1;
    expect_edge_at(READY, 1'b1, 100.0);

    // Raise sleep in the low phase of the cycle that starts at start
    $display("directed: entry and wake-up");
    set_sleep(1'b1, 15.0);
    start = $realtime - 15.0;
    expect_edge_at(READY, 1'b0, start + 50.0);
    expect_edge_at(ACT_EN, 1'b0, start + 70.0);
    expect_edge_at(RET_EN, 1'b1, start + 90.0);

    // Drop sleep in the high phase of a stopped clock
    wait_rises(10);
    set_sleep(1'b0, 5.0);
    start = $realtime - 5.0;
    expect_edge_at(RET_EN, 1'b0, start + 50.0);
    expect_edge_at(ACT_EN, 1'b1, start + 70.0);
    expect_edge_at(READY, 1'b1, start + 110.0);

    // Drop sleep in the low phase of a stopped clock
    $display("directed: wake-up from the low phase");
    wait_rises(3);
    set_sleep(1'b1, 15.0);
    wait_output(RET_EN, 1'b1);
    wait_rises(5);
    set_sleep(1'b0, 13.0);
    start = $realtime - 13.0;
    expect_edge_at(RET_EN, 1'b0, start + 50.0);
    wait_output(READY, 1'b1);

    // Request shorter than a cycle: entry still completes, then wakes
    $display("directed: one-cycle sleep request");
    wait_rises(3);
    set_sleep(1'b1, 12.0);
    #(20.0) sleep = 1'b0;
    short_sleeps++;
    wait_output(RET_EN, 1'b1);
    wait_output(READY, 1'b1);

    // Sleep falls and rises again while the clock is stopped
    $display("directed: sleep glitch in retention");
    wait_rises(2);
    set_sleep(1'b1, 14.0);
    wait_output(RET_EN, 1'b1);
    wait_rises(4);
    set_sleep(1'b0, 16.0);
    #(6.0) sleep = 1'b1;
    wait_rises(6);
    if (ret_en !== 1'b1) fail("left retention on a sleep glitch");
    set_sleep(1'b0, 3.0);
    wait_output(READY, 1'b1);

    // Request during wake-up is taken once ACTIVE is reached
    $display("directed: sleep request during wake-up");
    wait_rises(2);
    set_sleep(1'b1, 15.0);
    wait_output(RET_EN, 1'b1);
    wait_rises(3);
    set_sleep(1'b0, 15.0);
    wait_output(ACT_EN, 1'b1);
    set_sleep(1'b1, 4.0);
    wait_output(READY, 1'b1);
    start = last_fall;
    expect_edge_at(READY, 1'b0, start + 20.0);
    wait_output(RET_EN, 1'b1);
    set_sleep(1'b0, 8.0);
    wait_output(READY, 1'b1);

    // Reset in entry, in retention, with the clock reopening and in wake-up
    $display("directed: reset during entry, retention and wake-up");
    for (int phase = 0; phase < 6; phase++) begin
      wait_rises(2);
      set_sleep(1'b1, 15.0);
      wait_rises(3 + phase * 2);
      if (phase >= 3) set_sleep(1'b0, 6.0);
      wait_rises(phase == 4 ? 2 : phase == 5 ? 3 : 0);
      pulse_reset(7.0, 2);
      sleep = 1'b0;
      wait_output(READY, 1'b1);
    end

    // Sleep held high through reset release
    $display("directed: sleep high at reset release");
    set_sleep(1'b1, 3.0);
    pulse_reset(12.0, 3);
    wait_output(READY, 1'b1);
    wait_output(RET_EN, 1'b1);
    set_sleep(1'b0, 9.0);
    wait_output(READY, 1'b1);
  endtask

  // Random sleep requests and resets
  task automatic random_run(input int cycle_count);
    int  start;
    int  next_report;
    real offset;

    start = cycles;
    next_report = start + REPORT_EVERY;
    while (cycles < start + cycle_count) begin
      wait_rises(draw(99) < 60 ? draw(4) : draw(40));

      // Pick an offset in the high (1 to 9 ns) or low (11 to 19 ns) phase
      offset = 1.0 + 0.5 * draw(16);
      if (draw(1)) offset += 10.0;

      if (draw(99) < 2) pulse_reset(offset, 1 + draw(4));
      else set_sleep(!sleep, offset);

      if (cycles >= next_report) begin
        $display("seed %0d: %0d of %0d cycles, %0d failures so far", seed, cycles - start, cycle_count, failures);
        next_report += REPORT_EVERY;
      end
    end
  endtask

  task automatic finish_run();
    $display("%0d cycles run", cycles);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // Stop a run that overruns its cycle budget
  always @(posedge clk) begin
    if (cycles > CYCLE_LIMIT) begin
      fail($sformatf("run passed %0d cycles", CYCLE_LIMIT));
      finish_run();
    end
  end

  initial begin
    model_gate_open = 1'b0;
    model_reset();
    directed();

    for (int index = 0; index < SEED_COUNT; index++) begin
      seed = 17 + 1000 * index;
      random_state = seed;
      $display("random: seed %0d, %0d cycles", seed, RANDOM_CYCLES);
      random_run(RANDOM_CYCLES);
    end

    // Judge coverage
    $display("coverage: %0d entries, %0d wake-ups, %0d resets, %0d stopped cycles, %0d requests during wake-up",
             entries, wakeups, resets, stopped_cycles, sleep_during_wake);
    if (entries < 100 || wakeups < 100 || resets < 20 || stopped_cycles < 1000 || sleep_during_wake < 10 ||
        short_sleeps < 1)
      fail("coverage too low");

    finish_run();
  end

endmodule
