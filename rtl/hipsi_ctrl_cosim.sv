// Controller for ngspice co-simulation

// Split the outputs in two vectors, because the d_cosim shim shifts a plain int and reads bits 32
// and up of a wider vector wrongly. Keep both vectors 17 to 32 bits wide, because the generated
// model orders its ports by width class and keeps the declaration order within a class.
module hipsi_ctrl_cosim (
  input  logic [9:0]  inputs,
  output logic [30:0] controls,
  output logic [23:0] code
);

  hipsi_ctrl controller (
    .clk     (inputs[9]),
    .rst_n   (inputs[8]),
    .en      (inputs[7]),
    .gain    (inputs[6]),
    .mode    (inputs[5:4]),
    .len     (inputs[3:2]),
    .cmp     (inputs[1]),
    .rrl_cmp (inputs[0]),
    .zero    (controls[30]),
    .chop    (controls[29]),
    .orst_n  (controls[28]),
    .short_n (controls[27]),
    .conn    (controls[26]),
    .irst_n  (controls[25]),
    .p11     (controls[24]),
    .p12     (controls[23]),
    .p21     (controls[22]),
    .p22     (controls[21]),
    .p1      (controls[20]),
    .p2      (controls[19]),
    .p31     (controls[18]),
    .p32     (controls[17]),
    .pdp     (controls[16]),
    .pdn     (controls[15]),
    .latch   (controls[14]),
    .g64     (controls[13]),
    .byp     (controls[12]),
    .mon     (controls[11]),
    .bs      (controls[10]),
    .drdy    (controls[9]),
    .rrl_az  (controls[8]),
    .rrl_smp (controls[7]),
    .rrl_lat (controls[6]),
    .dac_neg (controls[5]),
    .dac_mag (controls[4:0]),
    .code    (code)
  );

endmodule
