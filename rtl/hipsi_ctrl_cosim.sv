// Controller for ngspice co-simulation

// Split the outputs in two vectors, because the d_cosim shim shifts a plain int and reads bits 32
// and up of a wider vector wrongly. Keep both vectors 17 to 32 bits wide, because the generated
// model orders its ports by width class and keeps the declaration order within a class.
module hipsi_ctrl_cosim (
  input  logic [8:0]  inputs,
  output logic [20:0] controls,
  output logic [23:0] code
);

  hipsi_ctrl controller (
    .clk     (inputs[8]),
    .rst_n   (inputs[7]),
    .en      (inputs[6]),
    .gain    (inputs[5]),
    .mode    (inputs[4:3]),
    .len     (inputs[2:1]),
    .cmp     (inputs[0]),
    .chop    (controls[20]),
    .orst_n  (controls[19]),
    .short_n (controls[18]),
    .conn    (controls[17]),
    .irst_n  (controls[16]),
    .p11     (controls[15]),
    .p12     (controls[14]),
    .p21     (controls[13]),
    .p22     (controls[12]),
    .p1      (controls[11]),
    .p2      (controls[10]),
    .p31     (controls[9]),
    .p32     (controls[8]),
    .pdp     (controls[7]),
    .pdn     (controls[6]),
    .latch   (controls[5]),
    .g64     (controls[4]),
    .byp     (controls[3]),
    .mon     (controls[2]),
    .bs      (controls[1]),
    .drdy    (controls[0]),
    .code    (code)
  );

endmodule
