// Controller with one input and one output vector for ngspice d_cosim.
module controller_cosim #(
    parameter int PRE_STEPS = 32
) (
    input  logic [ 3:0] inputs,  // clk rst_n start cmp
    output logic [14:0] outputs  // row_sel row_rst clamp ramp_rst cmp_en code[7:0] valid over
);

  // d_cosim maps the first node of each vector to its most significant bit.
  controller #(
      .PRE_STEPS(PRE_STEPS)
  ) core (
      .clk     (inputs[3]),
      .rst_n   (inputs[2]),
      .start   (inputs[1]),
      .cmp     (inputs[0]),
      .row_sel (outputs[14]),
      .row_rst (outputs[13]),
      .clamp   (outputs[12]),
      .ramp_rst(outputs[11]),
      .cmp_en  (outputs[10]),
      .code    (outputs[9:2]),
      .valid   (outputs[1]),
      .over    (outputs[0])
  );

endmodule
