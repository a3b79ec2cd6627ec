// BEARF power sequencer
`timescale 1ns / 1ps

module bearf_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    output logic act_en,
    output logic ret_en,
    output logic clamp,
    output logic ready
);

  // Reset leaves RESET for SETTLE_1 by a change of one state bit, so a release
  // near a falling edge can only delay the sequence by one cycle.
  typedef enum logic [2:0] {
    RESET     = 3'b000,
    SETTLE_1  = 3'b001,
    SETTLE_2  = 3'b011,
    ACTIVE    = 3'b010,
    CLAMPED   = 3'b110,
    BREAK_IN  = 3'b111,
    RETAINED  = 3'b101,
    BREAK_OUT = 3'b100
  } state_t;

  // Keep the encoding above through synthesis
  (* fsm_encoding = "none" *) state_t state;
  state_t state_next;
  logic   sleep_meta;
  logic   sleep_sync;
  logic   clock_enable;
  logic   gated_clk;

  // Stop own clock in retention
  // The raw sleep input opens the gate, so its fall restarts the clock that the
  // synchroniser needs. A gate edge that races sleep can only clip a pulse
  // while every register but sleep_meta holds its own value.
  assign clock_enable = !(state == RETAINED && sleep);

  bearf_seq_clock_gate clock_gate (
      .clk      (clk),
      .enable   (clock_enable),
      .gated_clk(gated_clk)
  );

  // Synchronise sleep
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      sleep_meta <= 1'b0;
      sleep_sync <= 1'b0;
    end else begin
      sleep_meta <= sleep;
      sleep_sync <= sleep_meta;
    end
  end

  // Next state
  // Every encoding is a state, so the case has no default, and an unknown
  // state stays unknown in simulation rather than passing for RESET.
  always_comb begin
    state_next = state;
    case (state)
      RESET:     state_next = SETTLE_1;
      SETTLE_1:  state_next = SETTLE_2;
      SETTLE_2:  state_next = ACTIVE;
      ACTIVE:    if (sleep_sync) state_next = CLAMPED;
      CLAMPED:   state_next = BREAK_IN;
      BREAK_IN:  state_next = RETAINED;
      RETAINED:  if (!sleep_sync) state_next = BREAK_OUT;
      BREAK_OUT: state_next = SETTLE_1;
    endcase
  end

  // Launch state and outputs on the falling edge
  always_ff @(negedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= RESET;
      act_en <= 1'b1;
      ret_en <= 1'b0;
      clamp  <= 1'b1;
      ready  <= 1'b0;
    end else begin
      state  <= state_next;
      act_en <= !(state_next == BREAK_IN || state_next == RETAINED || state_next == BREAK_OUT);
      ret_en <= state_next == RETAINED;
      clamp  <= state_next != ACTIVE;
      ready  <= state_next == ACTIVE;
    end
  end

endmodule

module bearf_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 cell (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  // Hold the enable while clk is high
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
