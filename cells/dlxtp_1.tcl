# ==============================================================================
# dlxtp_1.tcl : positive-enable latch
# ==============================================================================

name     sky130_fd_sc_hd__dlxtp_1
role     latch

pins {
    D    {direction input}
    GATE {direction input clock true}
    Q    {direction output function IQ}
}

groups {
    {latch ("IQ","IQ_N") {
        data_in : "D";
        enable : "GATE";
    }}
}

# side pins while a pin capacitance is measured
rest {D 0 GATE 0}

arcs {
    GATE_Q {
        related      GATE
        output       Q
        timing_type  rising_edge
        timing_sense non_unate
        least        20
        variants {
            base {
                initial {GATE 0 D 0}
                steps   {{GATE 1 settle} {GATE 0 -} {D 1 -} {GATE 1 rise} {GATE 0 -} {D 0 -} {GATE 1 fall}}
            }
        }
    }
    D_Q {
        related      D
        output       Q
        timing_type  combinational
        timing_sense positive_unate
        least        20
        variants {
            base {
                initial {GATE 1 D 0}
                steps   {{D 1 rise} {D 0 fall}}
            }
        }
    }
}

stage {
    input   GATE
    output  a_27_47#
    kind    inverter
}

# The latch starts transparent, so Q follows the old D without a preparing
# pulse, and the searches run against the closing GATE edge.
constraints {
    D_setup {
        pin         D
        related     GATE
        timing_type setup_falling
        output      Q
        prepare     {}
        rise        {{initial {GATE 1 D 0} start 0 rule latch}}
        fall        {{initial {GATE 1 D 1} start 1 rule latch}}
    }
    D_hold {
        pin         D
        related     GATE
        timing_type hold_falling
        output      Q
        prepare     {}
        rise        {{initial {GATE 1 D 0} start 0 rule still}}
        fall        {{initial {GATE 1 D 1} start 1 rule still}}
    }
}

# A high GATE pulse is judged at its rising edge, where the opened latch must
# pass the new D to Q, and Q must keep it after GATE falls. A low pulse only
# closes the latch and moves no output, so it has no table. Probes are
# transitions in ns where a search made apart from the stage found the table
# missing, compared in every round.
pulses {
    GATE {
        output Q
        probes {0.2328}
        rise   {{initial {GATE 0 D 0} prepare {{GATE 1} {GATE 0} {D 1}} start 0 judge leading end hold}
                {initial {GATE 0 D 1} prepare {{GATE 1} {GATE 0} {D 0}} start 1 judge leading end hold}}
    }
}
