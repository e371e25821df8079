# Divide-by-16 as four TSPC stages in one row, clk in at the left and fb out at the right
source design/pll_params.tcl
source layout/common.tcl
source layout/logic.tcl

start_cell div16

# One stage, its nets numbered. The nfet strip breaks between x and qb and the pfet strip
# between y and qb, so that no gate column needs two gate nets.
proc stage {k clock output} {
    global div_p_w div_n_w div_out_p_w div_out_n_w div_l div_p_l
    set x x$k
    set y y$k
    set qb qb$k
    return [list \
        [list d "" $y {}] \
        [list g "" $x 0 $div_n_w $div_l $div_l] \
        [list d $x ~ {}] \
        [list g $clock $clock $div_p_w $div_n_w $div_p_l $div_l] \
        [list d ~ VSS {}] \
        [list g $qb $qb $div_p_w $div_n_w $div_p_l $div_l] \
        [list d VDD $x|$qb {}] \
        [list g $clock $clock $div_p_w $div_n_w $div_p_l $div_l] \
        [list d $y|$qb ~ {}] \
        [list g $y $y $div_p_w $div_n_w $div_p_l $div_l] \
        [list d VDD VSS {}] \
        [list g $qb $qb $div_out_p_w $div_out_n_w $div_l $div_l] \
        [list d $output $output {}] \
    ]
}

set row [join_columns [stage 1 clk q1] [stage 2 q1 q2] [stage 3 q2 q3] [stage 4 q3 fb]]
lassign [logic_row $row {clk input fb output} {} {{clk left} {fb right}}] width height tracks
puts "div16: $width um x $height um, $tracks tracks"

finish_cell
