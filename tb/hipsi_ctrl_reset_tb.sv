// Controller reset test

`timescale 1ns / 1ps

module hipsi_ctrl_reset_tb;

  localparam realtime TICK      = 1017.253;
  localparam int      HELD      = 40;
  localparam int      RELEASED  = 12 * 32;
  localparam int      OUTPUTS   = 32;

  // Keep the names in the order of the wrapper's controls, from the top bit down, and CODE last.
  string names [OUTPUTS] = '{
    "zero", "chop", "orst_n", "short_n", "conn", "irst_n",
    "p11", "p12", "p21", "p22", "p1", "p2", "p31", "p32", "pdp", "pdn", "latch",
    "g64", "byp", "mon", "bs", "drdy", "rrl_az", "rrl_smp", "rrl_lat", "dac_neg",
    "dac_mag[4]", "dac_mag[3]", "dac_mag[2]", "dac_mag[1]", "dac_mag[0]", "code"
  };

  // Hold every input at a defined level from time zero.
  logic        clk = 1'b0, rst_n = 1'b0, en = 1'b1, gain = 1'b0, cmp = 1'b0, rrl_cmp = 1'b0;
  logic [1:0]  mode = 2'b00, len = 2'b00;

  logic [30:0] controls;
  logic [23:0] code;

  // Reach every output of the controller through the wrapper of the ngspice runs, so its wiring is covered too.
  hipsi_ctrl_cosim wrapper (
    .inputs   ({clk, rst_n, en, gain, mode, len, cmp, rrl_cmp}),
    .controls (controls),
    .code     (code)
  );

  always #(TICK / 2) clk = !clk;

  bit [OUTPUTS-1:0] unknown = '0;
  int               instants = 0;

  // Report each output at the first instant it is unknown, and count it once.
  task automatic sample();
    bit [OUTPUTS-1:0] now;

    for (int index = 0; index < OUTPUTS - 1; index++)
      now[index + 1] = $isunknown(controls[index]);
    now[0] = $isunknown(code);
    for (int index = 0; index < OUTPUTS; index++)
      if (now[OUTPUTS - 1 - index] && !unknown[OUTPUTS - 1 - index])
        $display("UNKNOWN %s at %0.1f ns", names[index], $realtime);
    unknown  |= now;
    instants += 1;
  endtask

  // Sample from the first clock edge on, because an asynchronous reset that is low from time zero
  // gives the registers no edge to act on before it.
  initial begin
    int count;

    $display("hipsi_ctrl_reset_tb: outputs of hipsi_ctrl during and after RST_N");
    @(posedge clk);
    repeat (HELD) begin
      @(negedge clk);
      sample();
    end

    #(TICK / 4);
    rst_n = 1'b1;
    repeat (RELEASED) begin
      @(negedge clk);
      sample();
    end

    count = 0;
    for (int index = 0; index < OUTPUTS; index++) count += unknown[index];
    $display("instants = %0d", instants);
    $display("unknown_outputs = %0d", count);
    $display("end of hipsi_ctrl_reset_tb");
    $finish;
  end

endmodule
