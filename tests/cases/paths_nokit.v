// paths_nokit.v : a cell no library holds from serial_in to serial_out_n
module shift_register (clock, serial_in, serial_out_n);
  input clock;
  wire clock;
  input serial_in;
  wire serial_in;
  output serial_out_n;
  wire serial_out_n;
  nokit_inv_1 output_inverter (
    .A(serial_in),
    .Y(serial_out_n)
  );
endmodule
