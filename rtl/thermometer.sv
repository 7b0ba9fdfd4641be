// Thermometer encoder
module thermometer (
  input  logic [4:0]  code,
  output logic [30:0] thermometer_code
);

  always_comb begin
    for (int i = 0; i < 31; i++)
      thermometer_code[i] = i < int'(code);
  end

endmodule
