# ==============================================================================
# sdfxtp_1.tcl : scan flip-flop
# ==============================================================================

name     sky130_fd_sc_hd__sdfxtp_1
role     flipflop

pins {
    CLK {direction input clock true}
    D   {direction input nextstate_type data}
    SCD {direction input nextstate_type scan_in}
    SCE {direction input nextstate_type scan_enable}
    Q   {direction output function IQ}
}

groups {
    {ff ("IQ","IQ_N") {
        clocked_on : "CLK";
        next_state : "(D&!SCE) | (SCD&SCE)";
    }}
}

# side pins while a pin capacitance is measured
rest {CLK 0 D 0 SCD 0 SCE 0}

# Every legal side state is run and the slowest is written, because the arc
# carries no when condition.
arcs {
    CLK_Q {
        related      CLK
        output       Q
        timing_type  rising_edge
        timing_sense non_unate
        least        20
        variants {
            data_scd_low {
                initial {CLK 0 D 0 SCD 0 SCE 0}
                steps   {{CLK 1 settle} {CLK 0 -} {D 1 -} {CLK 1 rise} {CLK 0 -} {D 0 -} {CLK 1 fall}}
            }
            data_scd_high {
                initial {CLK 0 D 0 SCD 1 SCE 0}
                steps   {{CLK 1 settle} {CLK 0 -} {D 1 -} {CLK 1 rise} {CLK 0 -} {D 0 -} {CLK 1 fall}}
            }
            scan_d_low {
                initial {CLK 0 D 0 SCD 0 SCE 1}
                steps   {{CLK 1 settle} {CLK 0 -} {SCD 1 -} {CLK 1 rise} {CLK 0 -} {SCD 0 -} {CLK 1 fall}}
            }
            scan_d_high {
                initial {CLK 0 D 1 SCD 0 SCE 1}
                steps   {{CLK 1 settle} {CLK 0 -} {SCD 1 -} {CLK 1 rise} {CLK 0 -} {SCD 0 -} {CLK 1 fall}}
            }
        }
    }
}

stage {
    input   CLK
    output  a_27_47#
    kind    inverter
}

# SCD hold is searched with D at both levels, and SCE with D and SCD apart
# in both orders, so the mux stores either level, and the more demanding
# case is written.
constraints {
    D_setup {
        pin         D
        related     CLK
        timing_type setup_rising
        output      Q
        prepare     {{CLK 1} {CLK 0}}
        rise        {{initial {CLK 0 D 0 SCD 0 SCE 0} start 0 rule edge}}
        fall        {{initial {CLK 0 D 1 SCD 0 SCE 0} start 1 rule edge}}
    }
    D_hold {
        pin         D
        related     CLK
        timing_type hold_rising
        output      Q
        prepare     {{CLK 1} {CLK 0}}
        rise        {{initial {CLK 0 D 1 SCD 0 SCE 0} prepare {{CLK 1} {CLK 0} {D 0}} start 1 rule edge}}
        fall        {{initial {CLK 0 D 0 SCD 0 SCE 0} prepare {{CLK 1} {CLK 0} {D 1}} start 0 rule edge}}
    }
    SCD_setup {
        pin         SCD
        related     CLK
        timing_type setup_rising
        output      Q
        prepare     {{CLK 1} {CLK 0}}
        rise        {{initial {CLK 0 D 0 SCD 0 SCE 1} start 0 rule edge}}
        fall        {{initial {CLK 0 D 1 SCD 1 SCE 1} start 1 rule edge}}
    }
    SCD_hold {
        pin         SCD
        related     CLK
        timing_type hold_rising
        output      Q
        prepare     {{CLK 1} {CLK 0}}
        rise        {{initial {CLK 0 D 0 SCD 1 SCE 1} prepare {{CLK 1} {CLK 0} {SCD 0}} start 1 rule edge}
                     {initial {CLK 0 D 1 SCD 1 SCE 1} prepare {{CLK 1} {CLK 0} {SCD 0}} start 1 rule edge}}
        fall        {{initial {CLK 0 D 1 SCD 0 SCE 1} prepare {{CLK 1} {CLK 0} {SCD 1}} start 0 rule edge}
                     {initial {CLK 0 D 0 SCD 0 SCE 1} prepare {{CLK 1} {CLK 0} {SCD 1}} start 0 rule edge}}
    }
    SCE_setup {
        pin         SCE
        related     CLK
        timing_type setup_rising
        output      Q
        prepare     {{CLK 1} {CLK 0}}
        rise        {{initial {CLK 0 D 0 SCD 1 SCE 0} start 0 rule edge}
                     {initial {CLK 0 D 1 SCD 0 SCE 0} start 1 rule edge}}
        fall        {{initial {CLK 0 D 1 SCD 0 SCE 1} start 0 rule edge}
                     {initial {CLK 0 D 0 SCD 1 SCE 1} start 1 rule edge}}
    }
    SCE_hold {
        pin         SCE
        related     CLK
        timing_type hold_rising
        output      Q
        prepare     {{CLK 1} {CLK 0}}
        rise        {{initial {CLK 0 D 1 SCD 1 SCE 0} prepare {{CLK 1} {CLK 0} {D 0}} start 1 rule edge}
                     {initial {CLK 0 D 0 SCD 0 SCE 0} prepare {{CLK 1} {CLK 0} {D 1}} start 0 rule edge}}
        fall        {{initial {CLK 0 D 1 SCD 1 SCE 1} prepare {{CLK 1} {CLK 0} {SCD 0}} start 1 rule edge}
                     {initial {CLK 0 D 0 SCD 0 SCE 1} prepare {{CLK 1} {CLK 0} {SCD 1}} start 0 rule edge}}
    }
}

# CLK pulses are judged as on dfxtp_1, through the data input (SCE low) and
# through the scan input (SCE high), and the widest case is written.
pulses {
    CLK {
        output Q
        rise   {{initial {CLK 0 D 0 SCD 0 SCE 0} prepare {{CLK 1} {CLK 0} {D 1}} start 0 judge leading end hold}
                {initial {CLK 0 D 1 SCD 0 SCE 0} prepare {{CLK 1} {CLK 0} {D 0}} start 1 judge leading end hold}
                {initial {CLK 0 D 0 SCD 0 SCE 1} prepare {{CLK 1} {CLK 0} {SCD 1}} start 0 judge leading end hold}
                {initial {CLK 0 D 0 SCD 1 SCE 1} prepare {{CLK 1} {CLK 0} {SCD 0}} start 1 judge leading end hold}}
        fall   {{initial {CLK 0 D 0 SCD 0 SCE 0} prepare {{CLK 1} {D 1}} start 0 judge trailing end hold}
                {initial {CLK 0 D 1 SCD 0 SCE 0} prepare {{CLK 1} {D 0}} start 1 judge trailing end hold}
                {initial {CLK 0 D 0 SCD 0 SCE 1} prepare {{CLK 1} {SCD 1}} start 0 judge trailing end hold}
                {initial {CLK 0 D 0 SCD 1 SCE 1} prepare {{CLK 1} {SCD 0}} start 1 judge trailing end hold}}
    }
}
