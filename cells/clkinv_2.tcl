# ==============================================================================
# clkinv_2.tcl : calibration gate
# ==============================================================================

name     sky130_fd_sc_hd__clkinv_2
role     gate

pins {
    A  {direction input}
    Y  {direction output function "(!A)"}
}

# side pins while a pin capacitance is measured
rest {A 0}

arcs {
    A_Y {
        related      A
        output       Y
        timing_type  combinational
        timing_sense negative_unate
        least        35
        variants {
            base {
                initial {A 0}
                steps   {{A 1 fall} {A 0 rise}}
            }
        }
    }
}

stage {
    input   A
    output  Y
    kind    inverter
}
