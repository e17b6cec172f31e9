// paths_mapped.v : every cell of the set, in the form Yosys writes
module shift_register(clock, enable, reset_n, scan_in, scan_enable, serial_in, serial_out_n, serial_out);
  input clock;
  wire clock;
  input enable;
  wire enable;
  input reset_n;
  wire reset_n;
  input scan_in;
  wire scan_in;
  input scan_enable;
  wire scan_enable;
  input serial_in;
  wire serial_in;
  output serial_out_n;
  wire serial_out_n;
  output serial_out;
  wire serial_out;
  wire \chain[2] ;
  wire \chain[3] ;
  wire entry;
  wire first;
  wire gated_clock;
  wire last;
  wire latch_gate;
  wire \stage[1] ;
  sky130_fd_sc_hd__dfxtp_1 _0_ (
    .CLK(gated_clock),
    .D(\stage[1] ),
    .Q(\chain[2] )
  );
  sky130_fd_sc_hd__dfrtp_4 _6_ (
    .CLK(gated_clock),
    .D(entry),
    .Q(first),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__dfrtp_4 _7_ (
    .CLK(gated_clock),
    .D(\chain[2] ),
    .Q(\chain[3] ),
    .RESET_B(1'b1)
  );
  sky130_fd_sc_hd__dlclkp_2 clock_gate (
    .CLK(clock),
    .GATE(enable),
    .GCLK(gated_clock)
  );
  sky130_fd_sc_hd__clkinv_2 input_inverter (
    .A(serial_in),
    .Y(entry)
  );
  sky130_fd_sc_hd__clkinv_2 latch_gate_inverter (
    .A(gated_clock),
    .Y(latch_gate)
  );
  sky130_fd_sc_hd__clkinv_2 output_inverter (
    .A(serial_out),
    .Y(serial_out_n)
  );
  sky130_fd_sc_hd__dlxtp_1 output_latch (
    .D(last),
    .GATE(latch_gate),
    .Q(serial_out)
  );
  sky130_fd_sc_hd__sdfxtp_1 scan_entry (
    .CLK(gated_clock),
    .D(first),
    .Q(\stage[1] ),
    .SCD(scan_in),
    .SCE(scan_enable)
  );
  assign last = \chain[3] ;
endmodule
