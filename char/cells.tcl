# ======================================================================
# cells.tcl    pins, functions, arcs and states of characterised cells
# ======================================================================
# Expressions use Liberty syntax (! & | and parentheses). An output's
# name in an expression is its present state, so the function of a
# state-holding cell gives its next state. Side states of each arc are
# the reachable states that meet its when, start with the output at the
# other level and end with it at edge; inputs that when leaves free are
# swept and the slowest is kept. Leakage lists every reachable state
# once. An empty when is always true. Senses and the statetable are what
# the Liberty writer states; a cell with a statetable gets no function
# in Liberty, and a latch gets its state_function as Q's function.
# Senses are given by input, or by output and then input where one
# input drives two outputs in opposite senses. An arc's type, where
# given, is its Liberty timing_type.
#
# Constraints hold the constrained pin's edge against the related pin's
# edge that its type names. Their side states are the reachable states
# in which the two edges in either order end in different outputs; the
# largest value of those is kept. Pulses are the least width of a pulse
# of the pin to the level given, from every state in which it changes
# an output, the largest kept.
#
# States are reached by moving one input at a time, so mutex_1's two
# requests never rise in one step. Both requests high with both grants
# low is the balance point, which its statetable leaves unknown (X).

namespace eval cells {

    variable table {

        inv_1 {
            inputs    {A}
            outputs   {Y}
            power     VPWR
            ground    VGND
            legal     {}
            function  {Y {!A}}
            senses    {A negative_unate}
            arcs {
                {related A  pin Y  edge rise  when {}}
                {related A  pin Y  edge fall  when {}}
            }
            leakage {
                {!A}
                {A}
            }
        }

        c2_1 {
            inputs    {A B}
            outputs   {Y}
            power     VPWR
            ground    VGND
            legal     {}
            function  {Y {A&B | (A|B)&Y}}
            senses    {A positive_unate B positive_unate}
            statetable {
                inputs {A B}
                node   IQ
                rows   {
                    {L L : - : L}
                    {H H : - : H}
                    {L H : - : N}
                    {H L : - : N}
                }
            }
            state_function {Y IQ}
            arcs {
                {related A  pin Y  edge rise  when B}
                {related A  pin Y  edge fall  when !B}
                {related B  pin Y  edge rise  when A}
                {related B  pin Y  edge fall  when !A}
            }
            leakage {
                {!A&!B&!Y}
                {!A&B&!Y}
                {!A&B&Y}
                {A&!B&!Y}
                {A&!B&Y}
                {A&B&Y}
            }
        }

        c2rn_1 {
            inputs    {A B RN}
            outputs   {Y}
            power     VPWR
            ground    VGND
            legal     {}
            function  {Y {RN & (A&B | (A|B)&Y)}}
            senses    {A positive_unate B positive_unate RN positive_unate}
            statetable {
                inputs {A B RN}
                node   IQ
                rows   {
                    {- - L : - : L}
                    {L L H : - : L}
                    {H H H : - : H}
                    {L H H : - : N}
                    {H L H : - : N}
                }
            }
            state_function {Y IQ}
            arcs {
                {related A   pin Y  edge rise  when B&RN}
                {related A   pin Y  edge fall  when !B&RN}
                {related B   pin Y  edge rise  when A&RN}
                {related B   pin Y  edge fall  when !A&RN}
                {related RN  pin Y  edge rise  when A&B}
                {related RN  pin Y  edge fall  when {}}
            }
            leakage {
                {!A&!B&!RN&!Y}
                {!A&B&!RN&!Y}
                {A&!B&!RN&!Y}
                {A&B&!RN&!Y}
                {!A&!B&RN&!Y}
                {!A&B&RN&!Y}
                {!A&B&RN&Y}
                {A&!B&RN&!Y}
                {A&!B&RN&Y}
                {A&B&RN&Y}
            }
        }

        mutex_1 {
            inputs    {R1 R2}
            outputs   {G1 G2}
            power     VPWR
            ground    VGND
            legal     {}
            function  {
                G1 {R1 & (G1 | !R2)}
                G2 {R2 & (G2 | !R1)}
            }
            senses {
                G1 {R1 positive_unate R2 negative_unate}
                G2 {R1 negative_unate R2 positive_unate}
            }
            statetable {
                inputs {R1 R2}
                node   {IQ1 IQ2}
                rows   {
                    {L L : - - : L L}
                    {H L : - - : H L}
                    {L H : - - : L H}
                    {H H : H L : H L}
                    {H H : L H : L H}
                    {H H : L L : X X}
                }
            }
            state_function {G1 IQ1 G2 IQ2}
            arcs {
                {related R1  pin G1  edge rise  when !R2}
                {related R1  pin G1  edge fall  when !R2}
                {related R1  pin G1  edge fall  when R2}
                {related R1  pin G2  edge rise  when R2}
                {related R2  pin G2  edge rise  when !R1}
                {related R2  pin G2  edge fall  when !R1}
                {related R2  pin G2  edge fall  when R1}
                {related R2  pin G1  edge rise  when R1}
            }
            leakage {
                {!R1&!R2&!G1&!G2}
                {R1&!R2&G1&!G2}
                {!R1&R2&!G1&G2}
                {R1&R2&G1&!G2}
                {R1&R2&!G1&G2}
            }
        }

        lat_1 {
            inputs    {D G}
            outputs   {Q}
            power     VPWR
            ground    VGND
            legal     {}
            function  {Q {G&D | !G&Q}}
            senses    {D positive_unate G non_unate}
            latch {
                node     {IQ IQN}
                enable   G
                data_in  D
            }
            state_function {Q IQ}
            arcs {
                {related D  pin Q  edge rise  when G}
                {related D  pin Q  edge fall  when G}
                {related G  pin Q  edge rise  when {}  type rising_edge}
                {related G  pin Q  edge fall  when {}  type rising_edge}
            }
            constraints {
                {pin D  related G  type setup_falling  edge rise}
                {pin D  related G  type setup_falling  edge fall}
                {pin D  related G  type hold_falling   edge rise}
                {pin D  related G  type hold_falling   edge fall}
            }
            pulses {
                {pin G  level high}
            }
            leakage {
                {!D&!G&!Q}
                {!D&!G&Q}
                {D&!G&!Q}
                {D&!G&Q}
                {!D&G&!Q}
                {D&G&Q}
            }
        }

        tap {
            inputs    {}
            outputs   {}
            power     VPWR
            ground    VGND
            legal     {}
            function  {}
            arcs      {}
            leakage {
                {}
            }
        }
    }
}

# Fillers are characterised like the tap: no pin, one leakage state.
foreach width {1 2 4 8} {
    dict set cells::table fill_$width [dict get $cells::table tap]
}

# ----------------------------------------------------------------------
# kit cells
# ----------------------------------------------------------------------
# sky130hd cells that the characteriser runs from their extracted kit
# layouts, so that its tables can be held to the kit's own. Body pins
# are tied to the supply given under bias. The kit's Liberty has one
# arc for each pin and edge, with no when, which the slowest side state
# stands for here.
namespace eval cells {

    variable kit {

        sky130_fd_sc_hd__buf_2 {
            inputs    {A}
            outputs   {X}
            power     VPWR
            ground    VGND
            bias      {VPB VPWR VNB VGND}
            legal     {}
            function  {X {A}}
            senses    {A positive_unate}
            arcs {
                {related A  pin X  edge rise  when {}}
                {related A  pin X  edge fall  when {}}
            }
            leakage {
                {!A}
                {A}
            }
        }

        sky130_fd_sc_hd__maj3_1 {
            inputs    {A B C}
            outputs   {X}
            power     VPWR
            ground    VGND
            bias      {VPB VPWR VNB VGND}
            legal     {}
            function  {X {A&B | A&C | B&C}}
            senses    {A positive_unate B positive_unate C positive_unate}
            arcs {
                {related A  pin X  edge rise  when {}}
                {related A  pin X  edge fall  when {}}
                {related B  pin X  edge rise  when {}}
                {related B  pin X  edge fall  when {}}
                {related C  pin X  edge rise  when {}}
                {related C  pin X  edge fall  when {}}
            }
            leakage {
                {!A&!B&!C}
                {!A&!B&C}
                {!A&B&!C}
                {!A&B&C}
                {A&!B&!C}
                {A&!B&C}
                {A&B&!C}
                {A&B&C}
            }
        }
    }
}

# The kit's inv_1 has the pins, function and states of the library's own.
dict set cells::kit sky130_fd_sc_hd__inv_1 \
    [dict merge [dict get $cells::table inv_1] {bias {VPB VPWR VNB VGND}}]
