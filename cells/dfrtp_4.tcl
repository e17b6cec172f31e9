# ==============================================================================
# dfrtp_4.tcl : flip-flop with active-low reset
# ==============================================================================

name     sky130_fd_sc_hd__dfrtp_4
role     flipflop

pins {
    CLK     {direction input clock true}
    D       {direction input}
    RESET_B {direction input}
    Q       {direction output function IQ}
}

groups {
    {ff ("IQ","IQ_N") {
        clear : "!RESET_B";
        clocked_on : "CLK";
        next_state : "D";
    }}
}

# side pins while a pin capacitance is measured
rest {CLK 0 D 0 RESET_B 1}

arcs {
    CLK_Q {
        related      CLK
        output       Q
        timing_type  rising_edge
        timing_sense non_unate
        least        20
        variants {
            base {
                initial {CLK 0 D 0 RESET_B 1}
                steps   {{CLK 1 settle} {CLK 0 -} {D 1 -} {CLK 1 rise} {CLK 0 -} {D 0 -} {CLK 1 fall}}
            }
        }
    }
    # Q is first set through CLK, which at 551 fF is slower than the reset
    # edge that sizes the window, so the set edge waits three windows.
    RESET_B_Q {
        related      RESET_B
        output       Q
        timing_type  clear
        timing_sense positive_unate
        least        20
        settle       3
        variants {
            clock_low {
                initial {CLK 0 D 1 RESET_B 1}
                steps   {{CLK 1 settle} {CLK 0 -} {RESET_B 0 fall}}
            }
            clock_high {
                initial {CLK 0 D 1 RESET_B 1}
                steps   {{CLK 1 settle} {RESET_B 0 fall}}
            }
        }
    }
}

stage {
    input   CLK
    output  a_27_47#
    kind    inverter
}

# Data searches store the old D with one clock pulse. Reset searches start in
# reset with D high, so a clock edge that is recovered raises Q. Probes are
# points in ns where a search made apart from the stage found the table
# missing, compared in every round.
constraints {
    D_setup {
        pin         D
        related     CLK
        timing_type setup_rising
        output      Q
        prepare     {{CLK 1} {CLK 0}}
        rise        {{initial {CLK 0 D 0 RESET_B 1} start 0 rule edge}}
        fall        {{initial {CLK 0 D 1 RESET_B 1} start 1 rule edge}}
    }
    D_hold {
        pin         D
        related     CLK
        timing_type hold_rising
        output      Q
        prepare     {{CLK 1} {CLK 0}}
        rise        {{initial {CLK 0 D 1 RESET_B 1} prepare {{CLK 1} {CLK 0} {D 0}} start 1 rule edge}}
        fall        {{initial {CLK 0 D 0 RESET_B 1} prepare {{CLK 1} {CLK 0} {D 1}} start 0 rule edge}}
    }
    RESET_B_recovery {
        pin         RESET_B
        related     CLK
        timing_type recovery_rising
        output      Q
        prepare     {}
        rise        {{initial {CLK 0 D 1 RESET_B 0} start 0 rule edge}}
        probes      {{1.3937 0.7738}}
    }
    RESET_B_removal {
        pin         RESET_B
        related     CLK
        timing_type removal_rising
        output      Q
        prepare     {}
        rise        {{initial {CLK 0 D 1 RESET_B 0} start 0 rule still}}
    }
}

# CLK pulses are judged as on dfxtp_1. A low RESET_B pulse must clear Q, and
# Q must stay cleared after RESET_B returns, with CLK low (the master then
# reopens to D) and with CLK high (the slave then follows the master). A high
# RESET_B pulse moves no output, so it has no table.
pulses {
    CLK {
        output Q
        probes {0.1599}
        rise   {{initial {CLK 0 D 0 RESET_B 1} prepare {{CLK 1} {CLK 0} {D 1}} start 0 judge leading end hold}
                {initial {CLK 0 D 1 RESET_B 1} prepare {{CLK 1} {CLK 0} {D 0}} start 1 judge leading end hold}}
        fall   {{initial {CLK 0 D 0 RESET_B 1} prepare {{CLK 1} {D 1}} start 0 judge trailing end hold}
                {initial {CLK 0 D 1 RESET_B 1} prepare {{CLK 1} {D 0}} start 1 judge trailing end hold}}
    }
    RESET_B {
        output Q
        fall   {{initial {CLK 0 D 1 RESET_B 1} prepare {{CLK 1} {CLK 0}} start 1 judge leading end hold}
                {initial {CLK 0 D 1 RESET_B 1} prepare {{CLK 1}} start 1 judge leading end hold}}
    }
}
