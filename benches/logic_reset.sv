`timescale 1ns / 1ps

module logic_reset;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       amp_ok = 1'b0;
  logic       bias_en;
  logic       core_en;
  logic       ready;
  logic       timeout;
  logic [5:0] wake_cycles;

  logic [9:0] unknown = '0;  // set for each output bit seen as x or z
  int         samples = 0;

  sasqlo_seq dut (.*);

  always #15.625 clk_ref = ~clk_ref;

  task automatic sample();
    logic [9:0] outputs;
    outputs = {bias_en, core_en, ready, timeout, wake_cycles};
    for (int index = 0; index < 10; index++) begin
      if ($isunknown(outputs[index])) unknown[index] = 1'b1;
    end
    samples++;
  endtask

  task automatic sample_cycles(input int cycles);
    repeat (cycles) begin
      @(negedge clk_ref);
      sample();
    end
  endtask

  initial begin
    // RESET
    // Every flop starts unknown. rst_n falls with pd low and the clock running.
    #5 rst_n = 1'b0;
    #1 sample();
    sample_cycles(3);

    // WAKE-UP TO READY
    rst_n = 1'b1;
    sample_cycles(10);
    amp_ok = 1'b1;
    sample_cycles(6);

    // PD, THEN WAKE-UP TO TIMEOUT
    #3 pd = 1'b1;
    #1 sample();
    sample_cycles(2);
    amp_ok = 1'b0;
    pd = 1'b0;
    sample_cycles(40);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
