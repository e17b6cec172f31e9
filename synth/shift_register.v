// =============================================================================
// shift_register.v : clock-gated 8-bit shift register
// =============================================================================

// Each kit cell beyond dfxtp_1 has its own define, set by the paths stage from
// the cells the merged library holds. A stage whose cell is missing falls back
// to a plain chain flop, so the register stays 8 bits wide.

module shift_register (
    input  wire clock,
`ifdef EXALT_CLOCK_GATE
    input  wire enable,
`endif
`ifdef EXALT_RESET_STAGE
    input  wire reset_n,
`endif
`ifdef EXALT_SCAN_ENTRY
    input  wire scan_in,
    input  wire scan_enable,
`endif
    input  wire serial_in,
`ifdef EXALT_INVERTER
    output wire serial_out_n,
`endif
    output wire serial_out
);

    wire       gated_clock;
    wire       entry;
    wire [7:0] stage;

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------

`ifdef EXALT_CLOCK_GATE
    sky130_fd_sc_hd__dlclkp_2 clock_gate (
        .CLK  (clock),
        .GATE (enable),
        .GCLK (gated_clock)
    );
`else
    assign gated_clock = clock;
`endif

    // -------------------------------------------------------------------------
    // Input inverter
    // -------------------------------------------------------------------------

    // ABC refuses a library with one combinational cell, so every inverter is
    // placed by hand.
`ifdef EXALT_INVERTER
    sky130_fd_sc_hd__clkinv_2 input_inverter (
        .A (serial_in),
        .Y (entry)
    );
`else
    assign entry = serial_in;
`endif

    // -------------------------------------------------------------------------
    // Reset stage
    // -------------------------------------------------------------------------

    reg first;

`ifdef EXALT_RESET_STAGE
    always @(posedge gated_clock or negedge reset_n)
        if (!reset_n)
            first <= 1'b0;
        else
            first <= entry;
`else
    always @(posedge gated_clock)
        first <= entry;
`endif

    assign stage[0] = first;

    // -------------------------------------------------------------------------
    // Scan entry
    // -------------------------------------------------------------------------

`ifdef EXALT_SCAN_ENTRY
    sky130_fd_sc_hd__sdfxtp_1 scan_entry (
        .CLK (gated_clock),
        .D   (stage[0]),
        .SCD (scan_in),
        .SCE (scan_enable),
        .Q   (stage[1])
    );
`else
    reg second;

    always @(posedge gated_clock)
        second <= stage[0];

    assign stage[1] = second;
`endif

    // -------------------------------------------------------------------------
    // Chain
    // -------------------------------------------------------------------------

    reg [7:2] chain;

    always @(posedge gated_clock)
        chain <= stage[6:1];

    assign stage[7:2] = chain;

    // -------------------------------------------------------------------------
    // Output latch
    // -------------------------------------------------------------------------

    // The latch is open while the gated clock is low, so the last stage has
    // settled before it passes and serial_out moves on the falling edge.
`ifdef EXALT_OUTPUT_LATCH
    wire latch_gate;

    sky130_fd_sc_hd__clkinv_2 latch_gate_inverter (
        .A (gated_clock),
        .Y (latch_gate)
    );

    sky130_fd_sc_hd__dlxtp_1 output_latch (
        .D    (stage[7]),
        .GATE (latch_gate),
        .Q    (serial_out)
    );
`else
    assign serial_out = stage[7];
`endif

`ifdef EXALT_INVERTER
    sky130_fd_sc_hd__clkinv_2 output_inverter (
        .A (serial_out),
        .Y (serial_out_n)
    );
`endif

endmodule
