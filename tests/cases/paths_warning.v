// paths_warning.v : an implicit net, which Yosys warns about
module shift_register (
    input  wire clock,
    input  wire serial_in,
    output wire serial_out
);
    assign hidden = serial_in;
    assign serial_out = hidden;
endmodule
