// Power-up sequencer for the Sasqlo QVCO on the 32 MHz reference.
`timescale 1ns / 1ps

module sasqlo_seq (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       amp_ok,
    output logic       bias_en,
    output logic       core_en,
    output logic       ready,
    output logic       timeout,
    output logic [5:0] wake_cycles
);

  localparam logic [5:0] BIAS_CYCLES = 6'd4;
  // A release just after a clk_ref edge raises bias_en three edges later. A limit of 29 counts
  // would land timeout a clock-to-output delay past 1.0 us, so the limit is 28.
  localparam logic [5:0] TIMEOUT_CYCLES = 6'd28;

  logic       clear_n;
  logic [1:0] run_sync;
  logic [1:0] amp_sync;
  logic [5:0] count;
  logic [5:0] count_next;

  // pd clears the same flops as rst_n, so both share one asynchronous clear.
  // Its release is not timed to clk_ref, and the sequence waits for run_sync.
  assign clear_n    = rst_n & ~pd;
  assign count_next = count + 6'd1;

  // SYNCHRONISERS
  // amp_sync is held clear until the cores run, so an amp_ok sampled before core_en
  // cannot raise ready.
  always_ff @(posedge clk_ref or negedge clear_n) begin
    if (!clear_n) begin
      run_sync <= 2'b00;
      amp_sync <= 2'b00;
    end else begin
      run_sync <= {run_sync[0], 1'b1};
      amp_sync <= core_en ? {amp_sync[0], amp_ok} : 2'b00;
    end
  end

  // SEQUENCE
  always_ff @(posedge clk_ref or negedge clear_n) begin
    if (!clear_n) begin
      bias_en     <= 1'b0;
      core_en     <= 1'b0;
      ready       <= 1'b0;
      timeout     <= 1'b0;
      count       <= 6'd0;
      wake_cycles <= 6'd0;
    end else if (!bias_en) begin
      bias_en <= run_sync[1];
    end else if (!ready && !timeout) begin
      count <= count_next;
      if (!core_en) begin
        core_en <= (count_next == BIAS_CYCLES);
      end else if (amp_sync[1]) begin
        ready       <= 1'b1;
        wake_cycles <= count_next;
      end else if (count_next == TIMEOUT_CYCLES) begin
        timeout <= 1'b1;
      end
    end
  end

endmodule
