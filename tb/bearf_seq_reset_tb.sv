// Sequencer reset test from an unknown state
`timescale 1ns / 1ps

module bearf_seq_reset_tb;

  localparam real RESET_AT = 7.0;
  localparam real SETTLE = 3.0;
  localparam int RANDOM_CYCLES = 4000;
  localparam int SEED = 4242;
  localparam int MAX_MESSAGES = 20;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic sleep = 1'bx;
  logic act_en;
  logic ret_en;
  logic clamp;
  logic ready;
  logic clock_running = 1'b1;

  int   unknown_outputs = 0;
  int   samples = 0;
  int   ready_rises = 0;
  int   retentions = 0;
  int   random_state = SEED;
  logic checking = 1'b0;

  bearf_seq dut (
      .clk   (clk),
      .rst_n (rst_n),
      .sleep (sleep),
      .act_en(act_en),
      .ret_en(ret_en),
      .clamp (clamp),
      .ready (ready)
  );

  // Start the clock 3 ns after power-up, and let the stimulus hold it low
  initial begin
    #3 clk = 1'b0;
    forever begin
      #10;
      if (clock_running || clk) clk = !clk;
    end
  end

  // Count unknown outputs
  task automatic check_outputs(input string when);
    logic [3:0] levels;
    levels = {act_en, ret_en, clamp, ready};
    samples++;
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if ($isunknown(levels[bit_index])) begin
        unknown_outputs++;
        if (unknown_outputs <= MAX_MESSAGES)
          $display("unknown output at %0t ps (%s): act_en ret_en clamp ready are %b", $time, when, levels);
      end
    end
  endtask

  initial begin
    #(RESET_AT + SETTLE);
    checking = 1'b1;
    #0.25;
    forever begin
      check_outputs("sample");
      #0.5;
    end
  end

  always @(act_en or ret_en or clamp or ready) if (checking) check_outputs("change");

  always @(posedge ready) if (checking) ready_rises++;

  always @(posedge ret_en) if (checking) retentions++;

  function automatic int draw(input int largest);
    return $unsigned($random(random_state)) % (largest + 1);
  endfunction

  task automatic wait_rises(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Wait for ready within a bounded count
  task automatic wait_ready();
    int count = 0;
    while (ready !== 1'b1 && count < 60) begin
      @(posedge clk);
      count++;
    end
  endtask

  initial begin
    // Assert reset from the unknown power-up state, with sleep still unknown
    $display("power-up: reset asserted at %0.1f ns, outputs checked from %0.1f ns", RESET_AT, RESET_AT + SETTLE);
    #(RESET_AT) rst_n = 1'b0;
    wait_rises(3);
    #3 sleep = 1'b0;
    wait_rises(1);
    #5 rst_n = 1'b1;
    wait_ready();

    // Enter retention and reset it with the clock stopped
    $display("reset in retention with the clock stopped");
    wait_rises(2);
    #4 sleep = 1'b1;
    wait_rises(8);
    #12 clock_running = 1'b0;
    #40 rst_n = 1'b0;
    #5 sleep = 1'bx;
    #40 sleep = 1'b0;
    #5 clock_running = 1'b1;
    wait_rises(2);
    #6 rst_n = 1'b1;
    wait_ready();

    // Random sleep requests and resets
    $display("random: seed %0d, %0d cycles", SEED, RANDOM_CYCLES);
    for (int cycle = 0; cycle < RANDOM_CYCLES; ) begin
      int wait_count;
      wait_count = draw(30);
      wait_rises(wait_count);
      cycle += wait_count + 1;
      #(1.0 + draw(17));
      if (draw(99) < 3) begin
        rst_n = 1'b0;
        wait_rises(1 + draw(3));
        #(2.0 + draw(6)) rst_n = 1'b1;
      end else begin
        sleep = !sleep;
      end
    end
    sleep = 1'b0;
    wait_ready();

    $display("%0d samples, %0d ready rises, %0d retentions", samples, ready_rises, retentions);
    if (samples < 10000 || ready_rises < 20 || retentions < 20)
      $fatal(1, "the test did not run the sequence through reset, entry and wake-up");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
