# ==============================================================================
# dfxtp_1.tcl : positive-edge flip-flop
# ==============================================================================

name     sky130_fd_sc_hd__dfxtp_1
role     flipflop

pins {
    CLK {direction input clock true}
    D   {direction input}
    Q   {direction output function IQ}
}

groups {
    {ff ("IQ","IQ_N") {
        clocked_on : "CLK";
        next_state : "D";
    }}
}

# side pins while a pin capacitance is measured
rest {CLK 0 D 0}

# The first clock edge clears Q, so each measured edge starts from a known state.
arcs {
    CLK_Q {
        related      CLK
        output       Q
        timing_type  rising_edge
        timing_sense non_unate
        least        20
        variants {
            base {
                initial {CLK 0 D 0}
                steps   {{CLK 1 settle} {CLK 0 -} {D 1 -} {CLK 1 rise} {CLK 0 -} {D 0 -} {CLK 1 fall}}
            }
        }
    }
}

stage {
    input   CLK
    output  a_27_47#
    kind    inverter
}

# A clock pulse first stores a level, so Q starts on the rail given by start.
# A hold case then sets its pin to the opposite level, so the captured value
# makes an output edge whose pushout marks the violation, as setup does.
# Probes are points in ns where a search made apart from the stage found the
# table missing, compared in every round.
constraints {
    D_setup {
        pin         D
        related     CLK
        timing_type setup_rising
        output      Q
        prepare     {{CLK 1} {CLK 0}}
        rise        {{initial {CLK 0 D 0} start 0 rule edge}}
        fall        {{initial {CLK 0 D 1} start 1 rule edge}}
        probes      {{0.0253125 0.01}}
    }
    D_hold {
        pin         D
        related     CLK
        timing_type hold_rising
        output      Q
        prepare     {{CLK 1} {CLK 0}}
        rise        {{initial {CLK 0 D 1} prepare {{CLK 1} {CLK 0} {D 0}} start 1 rule edge}}
        fall        {{initial {CLK 0 D 0} prepare {{CLK 1} {CLK 0} {D 1}} start 0 rule edge}}
    }
}

# A high CLK pulse is judged at its rising edge, where Q must take the D that
# the master stored while CLK was low. A low pulse is judged at its closing
# rising edge, because the master must capture the new D while CLK is low.
# Both keep Q on its new rail, and each direction of Q is a case.
pulses {
    CLK {
        output Q
        probes {0.0689 0.07125}
        rise   {{initial {CLK 0 D 0} prepare {{CLK 1} {CLK 0} {D 1}} start 0 judge leading end hold}
                {initial {CLK 0 D 1} prepare {{CLK 1} {CLK 0} {D 0}} start 1 judge leading end hold}}
        fall   {{initial {CLK 0 D 0} prepare {{CLK 1} {D 1}} start 0 judge trailing end hold}
                {initial {CLK 0 D 1} prepare {{CLK 1} {D 0}} start 1 judge trailing end hold}}
    }
}
