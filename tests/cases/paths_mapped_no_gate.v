// paths_mapped_no_gate.v : two-stage register with dlclkp_2 left out
module shift_register(clock, serial_in, serial_out_n, serial_out);
  input clock;
  wire clock;
  input serial_in;
  wire serial_in;
  output serial_out_n;
  wire serial_out_n;
  output serial_out;
  wire serial_out;
  wire entry;
  wire first;
  sky130_fd_sc_hd__dfxtp_1 _0_ (
    .CLK(clock),
    .D(entry),
    .Q(first)
  );
  sky130_fd_sc_hd__dfxtp_1 _1_ (
    .CLK(clock),
    .D(first),
    .Q(serial_out)
  );
  sky130_fd_sc_hd__clkinv_2 input_inverter (
    .A(serial_in),
    .Y(entry)
  );
  sky130_fd_sc_hd__clkinv_2 output_inverter (
    .A(serial_out),
    .Y(serial_out_n)
  );
endmodule
