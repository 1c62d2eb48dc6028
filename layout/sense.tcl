# -----------------------------------------------------------------------------
# sense.tcl  Layout of the comparator pair with its offset DAC
# -----------------------------------------------------------------------------

snap internal
drc off

# ---------------------------------------------------------------------------
# Offset DAC subcell and its top-edge pins
# ---------------------------------------------------------------------------

source layout/sense_dac.tcl
draw_sense_dac
select top cell
set dac_box [box values]
set dac_pins {}
foreach net {vdd vss vddc ib_dac ls_ref ls_far trim0b trim1b trim2b trim3b} {
    findlabel $net
    set pin [box values]
    select area labels
    lappend dac_pins $net $pin [setlabel layer]
    select clear
}

load sense -force

# ---------------------------------------------------------------------------
# Drawing procs (um in, 5 nm internal units out)
# ---------------------------------------------------------------------------

proc u {v} { return [expr {int(round($v / 0.005))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Metal pads go down before the via, so that painting a metal never trims the contact
proc via {kind x y} {
    switch $kind {
        1 {
            rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
            rect m2 [expr {$x-0.15}] [expr {$y-0.16}] [expr {$x+0.15}] [expr {$y+0.16}]
            rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
        }
        2 {
            rect m2 [expr {$x-0.15}] [expr {$y-0.19}] [expr {$x+0.15}] [expr {$y+0.19}]
            rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
            rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        }
        3 {
            rect m3 [expr {$x-0.19}] [expr {$y-0.17}] [expr {$x+0.19}] [expr {$y+0.17}]
            rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
            rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
        }
    }
}

# ---------------------------------------------------------------------------
# Device placement
# ---------------------------------------------------------------------------

# Half sizes of the generator's fixed box and the offsets of its contacts were
# read from generated cells: source and drain strips sit 0.03 to 0.26 um
# beyond the gate edge, the guard ring's top metal is centred on the box edge.
proc half_width {l} { return [expr {$l / 2.0 + 0.815}] }
proc half_height {type w} {
    return [expr {$w / 2.0 + ($type eq "p" ? 1.01 : 0.965)}]
}

proc place {name type w l cx cy flip} {
    select clear
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 $name w $w l $l nf 1 guard 1 viagt 100
    select cell $name
    if {$flip} { sideways }
    select cell $name
    set b [box values]
    set dx [expr {[u $cx] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[u $cy] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move to [expr {[lindex $b 0] + $dx}] [expr {[lindex $b 1] + $dy}]
    select clear
}

# contact points {net x dy side} of a device centred on x, dy from its centre
proc device_pins {type w l drain gate source body cx flip} {
    set a [expr {($flip ? -1 : 1) * $l / 2.0}]
    set s [expr {$flip ? -1 : 1}]
    set h [expr {$w / 2.0}]
    return [list \
        [list $source [expr {$cx - $a - $s * 0.145}] [expr {$h - 0.2}] up] \
        [list $drain  [expr {$cx + $a + $s * 0.145}] [expr {$h - 0.2}] up] \
        [list $body   [expr {$cx - $a - $s * 0.62}]  [half_height $type $w] up] \
        [list $gate   $cx [expr {-$h - ($type eq "p" ? 0.32 : 0.275)}] down]]
}

# Substrate ring, tied to vss, around each comparator
proc tap_strip {x1 y1 x2 y2} {
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    rect mvpsubdiff $x1 $y1 $x2 $y2
    foreach {layer inset} {locali 0.135 metal1 0.13 mvpsubdiffcont 0.215 mcon 0.215} {
        set end [expr {$inset + 0.1}]
        if {$horizontal} {
            rect $layer [expr {$x1+$end}] [expr {$y1+$inset}] [expr {$x2-$end}] [expr {$y2-$inset}]
        } else {
            rect $layer [expr {$x1+$inset}] [expr {$y1+$end}] [expr {$x2-$inset}] [expr {$y2-$end}]
        }
    }
}

proc guard_ring {x1 y1 x2 y2} {
    tap_strip [expr {$x1-0.3}] [expr {$y1-0.3}] [expr {$x2+0.3}] [expr {$y1+0.3}]
    tap_strip [expr {$x1-0.3}] [expr {$y2-0.3}] [expr {$x2+0.3}] [expr {$y2+0.3}]
    tap_strip [expr {$x1-0.3}] [expr {$y1-0.3}] [expr {$x1+0.3}] [expr {$y2+0.3}]
    tap_strip [expr {$x2-0.3}] [expr {$y1-0.3}] [expr {$x2+0.3}] [expr {$y2+0.3}]
}

# ---------------------------------------------------------------------------
# Rows from the bottom, each {type devices ring}
# ---------------------------------------------------------------------------

# Devices are {name w l drain gate source body}. Neighbours sit 0.6 um apart,
# so the n-wells of a PMOS row merge: every PMOS between two spaces must
# share its body net. The comparator rows list each half from its outer
# edge inwards, and the LS half is drawn as the mirror image of the HS half.
set rows {
    {n {
        {mbl0 0.42 2 vddc vddc bleed1 vss} {mbl1 0.42 2 bleed1 bleed1 nbias vss}
        {mbl2 0.42 2 nbias nbias vss vss}
        {mpd1 0.42 2 test_rx nbias vss vss} {mpd2 0.42 2 tselb nbias vss vss}
        {mpd3 0.42 2 trim0b nbias vss vss} {mpd4 0.42 2 trim1b nbias vss vss}
        {mpd5 0.42 2 trim2b nbias vss vss} {mpd6 0.42 2 trim3b nbias vss vss}
        {space}
        {mt7 2 1 ha1 ha1 vss vss} {mt8 6 1 hamp ha1 vss vss}
        {mt12 2 1 hc1 hb1 vss vss} {mt10 2 1 hb1 hb1 vss vss}
        {mt17 1 0.5 hrel hamp vss vss}
        {mt19 0.42 2 la1 ib vss vss} {mt1 2 0.5 la1 ls_n vss vss}
        {mt2 6 0.5 lamp ls_p vss vss} {mt20 1.26 2 lamp ib vss vss}
        {mt13 1 0.5 las lamp vss vss}
    }}
    {n {
        {mb0 4 2 ib ib vss vss} {mb1 4 2 pb ib vss vss}
        {msw1 4 0.5 vgp_in testb vgp vss} {msw3 4 0.5 vgp_in test_on vgpq vss}
        {msw5 4 0.5 vgn_in testb vgn vss} {msw7 4 0.5 vgn_in test_on atest vss}
        {msw9 4 0.5 hs_ref testb vgnq vss} {msw11 4 0.5 hs_ref test_on vref vss}
        {msw13_0 10 0.5 ls_far testb vgnq vss} {msw13_1 10 0.5 ls_far testb vgnq vss}
        {msw15_0 10 0.5 ls_far test_on vref vss} {msw15_1 10 0.5 ls_far test_on vref vss}
        {i1n 2 0.5 test_on test_rx vss vss} {i9n 2 0.5 testb test_on vss vss}
        {i2n 1 0.5 tsel_on tselb vss vss}
        {space}
        {g1n0 4 0.5 sel_hs hrel g1_0 vss} {g1n1 4 0.5 g1_0 tsel_on g1_1 vss}
        {g1n2 4 0.5 g1_1 test_on vss vss}
        {g2n0 4 0.5 sel_ls las g2_0 vss} {g2n1 4 0.5 g2_0 tselb g2_1 vss}
        {g2n2 4 0.5 g2_1 test_on vss vss}
        {g3n0 2 0.5 tout_a sel_hs g3_0 vss} {g3n1 2 0.5 g3_0 sel_ls vss vss}
        {i7n 3 0.5 tout_b tout_a vss vss} {i8n 9 0.5 tout tout_b vss vss}
        {i10n 6 0.5 tout_pull tout_a pull_low vss} {mld 2 1 pull_low pull_low vss vss}
    }}
    {p {
        {mb2_0 8 2 pb pb vdd vdd} {mb2_1 8 2 pb pb vdd vdd}
        {mt9 1 2 ha1 pb vdd vdd} {mt5 4 0.5 ha1 hs_p vdd vdd}
        {mt6 4 0.5 hb1 hs_n vdd vdd} {mt18 1 2 hb1 pb vdd vdd}
        {space}
        {msw2 4 0.5 vgp_in test_on vgp vddc} {msw4 4 0.5 vgp_in testb vgpq vddc}
        {msw6 4 0.5 vgn_in test_on vgn vddc} {msw8 4 0.5 vgn_in testb atest vddc}
        {msw10 4 0.5 hs_ref test_on vgnq vddc} {msw12 4 0.5 hs_ref testb vref vddc}
        {msw14_0 10 0.5 ls_far test_on vgnq vddc} {msw14_1 10 0.5 ls_far test_on vgnq vddc}
        {msw16_0 10 0.5 ls_far testb vref vddc} {msw16_1 10 0.5 ls_far testb vref vddc}
        {i1p 4 0.5 test_on test_rx vddc vddc} {i9p 4 0.5 testb test_on vddc vddc}
        {i2p 2 0.5 tsel_on tselb vddc vddc}
        {mr1 1 0.5 test_rx test vddc vddc} {mr2 1 0.5 tselb tsel vddc vddc}
        {mr3 1 0.5 trim0b trim0 vddc vddc} {mr4 1 0.5 trim1b trim1 vddc vddc}
        {mr5 1 0.5 trim2b trim2 vddc vddc} {mr6 1 0.5 trim3b trim3 vddc vddc}
        {g1p0 2 0.5 sel_hs test_on vddc vddc} {g1p1 2 0.5 sel_hs tsel_on vddc vddc}
        {g1p2 2 0.5 sel_hs hrel vddc vddc}
        {g2p0 2 0.5 sel_ls test_on vddc vddc} {g2p1 2 0.5 sel_ls tselb vddc vddc}
        {g2p2 2 0.5 sel_ls las vddc vddc}
        {g3p0 4 0.5 tout_a sel_hs vddc vddc} {g3p1 4 0.5 tout_a sel_ls vddc vddc}
        {i7p 6 0.5 tout_b tout_a vddc vddc}
        {i10p 3 0.5 tout_pull tout_a vddc vddc} {mlb 0.42 8 pull_low pull_low vddc vddc}
        {mt15 2 1 hc1 hc1 vddc vddc} {mt16 6 1 hamp hc1 vddc vddc}
        {mt11 2 0.5 hrel hamp vddc vddc}
        {mt3 2 1 la1 la1 vddc vddc} {mt4 6 1 lamp la1 vddc vddc}
        {mt14 1 0.5 las lamp vddc vddc}
        {space}
        {i8p_0 9 0.5 tout tout_pull vdd vdd} {i8p_1 9 0.5 tout tout_pull vdd vdd}
    }}
    {n {
        {hm3 4 2 htn ib vss vss} {hm17 4 2 ht2 ib vss vss} {hm24 8 2 ht3 ib vss vss}
        {hdum0 15 1.2 vss vss vss vss}
        {hm1_0 15 1.2 ha vgp_in htn vss} {hm2_0 15 1.2 hb vgpq htn vss}
        {hm2_1 15 1.2 hb vgpq htn vss} {hm1_1 15 1.2 ha vgp_in htn vss}
        {hdum1 15 1.2 vss vss vss vss}
        {split}
        {lm3 4 2 ltn ib vss vss} {lm17 4 2 lt2 ib vss vss} {lm24 8 2 lt3 ib vss vss}
        {ldum0 15 1.2 vss vss vss vss}
        {lm1_0 15 1.2 la vgp_in ltn vss} {lm2_0 15 1.2 lb vgpq ltn vss}
        {lm2_1 15 1.2 lb vgpq ltn vss} {lm1_1 15 1.2 la vgp_in ltn vss}
        {ldum1 15 1.2 vss vss vss vss}
    } first}
    {n {
        {hdum4 7 0.5 vss vss vss vss} {hdum5 4 0.5 vss vss vss vss}
        {hdum6 4 0.5 vss vss vss vss} {hdum7 7 0.5 vss vss vss vss}
        {hm22 8 0.5 hs_p hc ht3 vss} {hm15 8 0.5 hc ha ht2 vss}
        {hdum8 1.5 2 vss vss vss vss}
        {hm7_0 1.5 2 hfa hfa vss vss} {hm9_0 1.5 2 hb hfa vss vss}
        {hm10_0 1.5 2 ha hfb vss vss} {hm8_0 1.5 2 hfb hfb vss vss}
        {hm8_1 1.5 2 hfb hfb vss vss} {hm10_1 1.5 2 ha hfb vss vss}
        {hm9_1 1.5 2 hb hfa vss vss} {hm7_1 1.5 2 hfa hfa vss vss}
        {hdum9 1.5 2 vss vss vss vss}
        {hm16 8 0.5 hd hb ht2 vss} {hm23 8 0.5 hs_n hd ht3 vss}
        {split}
        {lm31 7 0.5 ls_p ls_n vss vss} {lm29 4 0.5 ls_p ls_p vss vss}
        {lm30 4 0.5 ls_n ls_n vss vss} {lm32 7 0.5 ls_n ls_p vss vss}
        {lm22 8 0.5 le lc lt3 vss} {lm15 8 0.5 lc la lt2 vss}
        {ldum8 1.5 2 vss vss vss vss}
        {lm7_0 1.5 2 lfa lfa vss vss} {lm9_0 1.5 2 lb lfa vss vss}
        {lm10_0 1.5 2 la lfb vss vss} {lm8_0 1.5 2 lfb lfb vss vss}
        {lm8_1 1.5 2 lfb lfb vss vss} {lm10_1 1.5 2 la lfb vss vss}
        {lm9_1 1.5 2 lb lfa vss vss} {lm7_1 1.5 2 lfa lfa vss vss}
        {ldum9 1.5 2 vss vss vss vss}
        {lm16 8 0.5 ld lb lt2 vss} {lm23 8 0.5 lf ld lt3 vss}
    }}
    {p {
        {hm6_0 8 2 htp pb vdd vdd} {hm6_1 8 2 htp pb vdd vdd}
        {hm25 8 0.5 hs_p hs_p vdd vdd} {hm27 17 0.5 hs_p hs_n vdd vdd}
        {hm18 1 0.5 hc hc vdd vdd}
        {hdum10 4 1.5 vdd vdd vdd vdd}
        {hm11_0 4 1.5 ha ha vdd vdd} {hm12_0 4 1.5 hb hb vdd vdd}
        {hm12_1 4 1.5 hb hb vdd vdd} {hm11_1 4 1.5 ha ha vdd vdd}
        {hdum11 4 1.5 vdd vdd vdd vdd}
        {hm19 1 0.5 hd hd vdd vdd}
        {hm28 17 0.5 hs_n hs_p vdd vdd} {hm26 8 0.5 hs_n hs_n vdd vdd}
        {split}
        {lm6_0 8 2 ltp pb vdd vdd} {lm6_1 8 2 ltp pb vdd vdd}
        {lm25 8 0.5 le le vdd vdd} {lm27 8 0.5 ls_p le vdd vdd}
        {lm18 1 0.5 lc lc vdd vdd}
        {ldum10 4 1.5 vdd vdd vdd vdd}
        {lm11_0 4 1.5 la la vdd vdd} {lm12_0 4 1.5 lb lb vdd vdd}
        {lm12_1 4 1.5 lb lb vdd vdd} {lm11_1 4 1.5 la la vdd vdd}
        {ldum11 4 1.5 vdd vdd vdd vdd}
        {lm19 1 0.5 ld ld vdd vdd}
        {lm28 8 0.5 ls_n lf vdd vdd} {lm26 8 0.5 lf lf vdd vdd}
    }}
    {p {
        {hdum2 12 1.5 htp htp htp htp}
        {hm4_0 12 1.5 hfa vgn_in htp htp} {hm5_0 12 1.5 hfb hs_ref htp htp}
        {hm5_1 12 1.5 hfb hs_ref htp htp} {hm4_1 12 1.5 hfa vgn_in htp htp}
        {hm4_2 12 1.5 hfa vgn_in htp htp} {hm5_2 12 1.5 hfb hs_ref htp htp}
        {hm5_3 12 1.5 hfb hs_ref htp htp} {hm4_3 12 1.5 hfa vgn_in htp htp}
        {hdum3 12 1.5 htp htp htp htp}
        {split}
        {ldum2 12 1.5 ltp ltp ltp ltp}
        {lm4_0 12 1.5 lfa vgn_in ltp ltp} {lm5_0 12 1.5 lfb ls_ref ltp ltp}
        {lm5_1 12 1.5 lfb ls_ref ltp ltp} {lm4_1 12 1.5 lfa vgn_in ltp ltp}
        {lm4_2 12 1.5 lfa vgn_in ltp ltp} {lm5_2 12 1.5 lfb ls_ref ltp ltp}
        {lm5_3 12 1.5 lfb ls_ref ltp ltp} {lm4_3 12 1.5 lfa vgn_in ltp ltp}
        {ldum3 12 1.5 ltp ltp ltp ltp}
    } last}
}

set ports {vdd vss vgp vgn vgpq vgnq vref atest test tsel trim3 trim2 trim1
           trim0 ib ib_dac hs_p hs_n ls_p ls_n tout}

# ---------------------------------------------------------------------------
# Placement and channel routing
# ---------------------------------------------------------------------------

# Every row has a channel below for its gates and one above for its sources,
# drains and rings. A net met in more than one channel rises to a metal4
# spine, and nets whose spans do not overlap share a track.
set pitch      0.9
set grid       1.6
set gap        0.6

# widest half of the comparator rows
set left_end  0.0
foreach row $rows {
    if {[lsearch -index 0 [lindex $row 1] split] < 0} continue
    set x 0.0
    foreach dev [lindex $row 1] {
        if {[lindex $dev 0] eq "split"} { set left_end [expr {max($left_end, $x - $gap)}]; set x 0.0; continue }
        set x [expr {$x + 2 * [half_width [lindex $dev 2]] + $gap}]
    }
    set left_end [expr {max($left_end, $x - $gap)}]
}
set split_x   [expr {$left_end + 7.0}]
set right_end [expr {$left_end + $split_x}]

# DAC at the bottom left, its pins lifted to a channel of their own
box values 0 0 0 0
getcell sense_dac
set dac_dx [expr {-[lindex $dac_box 0]}]
set dac_dy [expr {-[lindex $dac_box 1]}]
set dac_top [expr {([lindex $dac_box 3] + $dac_dy) * 0.005}]
set stub [expr {$dac_top + 0.8}]
set pins {}
foreach {net pin layer} $dac_pins {
    lassign $pin x1 y1 x2 y2
    set x [expr {(($x1 + $x2) / 2 + $dac_dx) * 0.005}]
    set y [expr {($y2 + $dac_dy) * 0.005}]
    if {$layer eq "metal2"} {
        rect m2 [expr {$x-0.15}] [expr {$y-0.4}] [expr {$x+0.15}] $stub
    } else {
        rect m3 [expr {$x-0.17}] [expr {$y-0.4}] [expr {$x+0.17}] $stub
        via 2 $x $stub
    }
    lappend pins [list $net $x $stub up]
}

# ---------------------------------------------------------------------------
# Core rail filter beside the DAC
# ---------------------------------------------------------------------------

proc centre_cell {name cx cy} {
    select cell $name
    set b [box values]
    set dx [expr {[u $cx] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {[u $cy] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    move to [expr {[lindex $b 0] + $dx}] [expr {[lindex $b 1] + $dy}]
    select clear
}

# lift to the DAC's channel on metal2
proc lift {layer x y top} {
    if {$layer eq "m4"} {
        via 3 $x $y
        rect m3 [expr {$x-0.17}] $y [expr {$x+0.17}] [expr {$y+1.0}]
        set y [expr {$y+1.0}]
    }
    via 2 $x $y
    rect m2 [expr {$x-0.15}] $y [expr {$x+0.15}] $top
}

# MIM array of 2 by 2 plates. The generator joins the plates of each column
# on metal4, and the bars drawn here join the columns, vddc above the array
# and vss below it.
set filter_x [expr {([lindex $dac_box 2] - [lindex $dac_box 0]) * 0.005 + 2.2}]
set cap_x    [expr {$filter_x + 29.5}]
set cap_y    34.0
select clear
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Xccore w 26 l 30 nx 2 ny 2
centre_cell Xccore $cap_x $cap_y

set top    [expr {$cap_y + 31.6}]
set bottom [expr {$cap_y - 31.6}]
foreach x {-15.26 13.8} {
    rect m4 [expr {$cap_x+$x-0.26}] [expr {$top-0.2}] [expr {$cap_x+$x+0.26}] [expr {$top+1.1}]
}
rect m4 [expr {$cap_x-15.52}] [expr {$top+0.6}] [expr {$cap_x+14.06}] [expr {$top+1.1}]
foreach x {-0.86 28.2} {
    rect m4 [expr {$cap_x+$x-0.26}] [expr {$bottom-1.1}] [expr {$cap_x+$x+0.26}] [expr {$bottom+0.2}]
}
rect m4 [expr {$cap_x-1.12}] [expr {$bottom-1.1}] [expr {$cap_x+29.8}] [expr {$bottom-0.6}]
rect m4 [expr {$cap_x+29.3}] [expr {$bottom-1.1}] [expr {$cap_x+29.8}] [expr {$bottom+0.2}]
via 3 [expr {$cap_x+29.55}] [expr {$bottom-0.2}]
rect m3 [expr {$cap_x+29.38}] [expr {$bottom-0.2}] [expr {$cap_x+29.72}] [expr {$top+2.0}]
lift m3 [expr {$cap_x+29.55}] [expr {$top+2.0}] $stub
lift m4 [expr {$cap_x+13.8}] [expr {$top+0.85}] $stub

# filter resistor along x above the array
set ros_y [expr {$top + 5.0}]
select clear
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 Xrcore w 1.41 l 18 guard 0
select cell Xrcore
rotate 90
centre_cell Xrcore $cap_x $ros_y
foreach {dx net} {-10.0 vdd 10.0 vddc} {
    set x [expr {$cap_x + $dx}]
    via 1 $x $ros_y
    rect m2 [expr {$x-0.15}] $ros_y [expr {$x+0.15}] $stub
    lappend pins [list $net $x $stub up]
}
lappend pins [list vss [expr {$cap_x+29.55}] $stub up] [list vddc [expr {$cap_x+13.8}] $stub up]

set channels [list [list up $pins]]

# x placement of every row and its contact points
set placed_rows {}
foreach row $rows {
    lassign $row type list ring
    set half 0.0
    set devices {}
    set pins {}
    set x 0.0
    set flip 0
    foreach dev $list {
        if {[lindex $dev 0] eq "split"} { set x 0.0; set flip 1; continue }
        if {[lindex $dev 0] eq "space"} { set x [expr {$x + 3.0}]; continue }
        lassign $dev name w l drain gate source body
        set cx [expr {$x + [half_width $l]}]
        set x [expr {$cx + [half_width $l] + $gap}]
        if {$flip} { set cx [expr {$right_end - $cx}] }
        lappend devices [list $name $w $l $cx $flip]
        lappend pins {*}[device_pins $type $w $l $drain $gate $source $body $cx $flip]
        set half [expr {max($half, [half_height $type $w])}]
    }
    if {$type eq "p"} { set half [expr {$half + 0.5}] }
    if {$ring eq "last"} {
        lappend pins [list vss -2.5 [expr {$half + 1.0}] up] \
                     [list vss [expr {$right_end + 2.5}] [expr {$half + 1.0}] up]
    }
    set down {}
    set up {}
    foreach p $pins { lappend [lindex $p 3] $p }
    lappend channels [list down $down] [list up $up]
    lappend placed_rows [list $type $ring $half $devices $pins]
}

# channels and pin columns of every net
array set reach {}
array set column {}
set index 0
foreach ch $channels {
    foreach p [lindex $ch 1] {
        set net [lindex $p 0]
        if {![info exists reach($net)] || [lindex $reach($net) end] != $index} { lappend reach($net) $index }
        lappend column($net) [lindex $p 1]
    }
    incr index
}

# Each spine sits over the mean of its pins, moved along the grid until it
# clears every spine that it would overlap; the longest go first. The groups
# paired below keep three grid steps apart: latch edges must not kick back
# into the gates of the linear stage, a restorer's output must not couple
# back into its own gate, and the 5 V edges of the TOUT path must not reach
# the comparators' inputs or their folded nodes.
set apart {
    {hs_p hs_n ls_p ls_n} {vgp vgn vgpq vgnq vgp_in vgn_in hs_ref ls_ref ls_far vref atest}
    {hrel las}            {hamp lamp}
    {hrel las hamp lamp sel_hs sel_ls tout_a tout_b tout_pull tout test_on testb}
    {vgp vgn vgpq vgnq vgp_in vgn_in hs_ref ls_ref ls_far vref atest hfa hfb lfa lfb}
}
proc room {net other} {
    global apart grid
    foreach {one two} $apart {
        if {($net in $one && $other in $two) || ($net in $two && $other in $one)} { return [expr {3 * $grid}] }
    }
    return $grid
}

set order {}
foreach net [array names reach] {
    if {$net ni $ports && [llength $reach($net)] < 2} continue
    set first [lindex $reach($net) 0]
    set last [lindex $reach($net) end]
    lappend order [list $net $first $last [expr {$last - $first}]]
}
array set spine {}
set taken {}
foreach item [lsort -integer -decreasing -index 3 $order] {
    lassign $item net first last
    set mean [expr {[tcl::mathop::+ {*}$column($net)] / [llength $column($net)]}]
    set home [expr {$grid * round($mean / $grid)}]
    for {set k 0} {1} {incr k} {
        set x [expr {$home + $grid * ($k % 2 ? ($k + 1) / 2 : -$k / 2)}]
        set clear 1
        foreach other $taken {
            lassign $other onet ox ofirst olast
            if {abs($x - $ox) < [room $net $onet] - 0.05 && $first <= $olast && $ofirst <= $last} { set clear 0; break }
        }
        if {$clear} break
    }
    set spine($net) $x
    lappend taken [list $net $x $first $last]
}

# Track spans, packed left edge first with 0.4 um between neighbours
set packed {}
set index 0
foreach ch $channels {
    set spans {}
    foreach p [lindex $ch 1] {
        set net [lindex $p 0]
        set x [lindex $p 1]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set segments {}
    dict for {net extent} $spans {
        lassign $extent low high
        if {[info exists spine($net)]} {
            set low [expr {min($low, $spine($net))}]
            set high [expr {max($high, $spine($net))}]
        }
        set middle [expr {($low + $high) / 2}]
        lappend segments [list $net [expr {min($low - 0.2, $middle - 0.4)}] [expr {max($high + 0.2, $middle + 0.4)}]]
    }
    set ends {}
    set slots {}
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net low high
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] > $low - 0.4} { incr slot }
        if {$slot == [llength $ends]} { lappend ends $high } else { lset ends $slot $high }
        lappend slots [list $net $slot $low $high]
    }
    lappend packed [list [llength $ends] $slots]
    incr index
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# rows and their channels, bottom up
set bases [list [expr {$dac_top + 1.8}]]
set y [expr {$dac_top + 1.8 + $pitch * [lindex $packed 0 0] + 0.6}]
set centres {0.0}
set index 1
foreach placed_row $placed_rows {
    lassign $placed_row type ring half devices
    if {$ring eq "first"} {
        set ring_bottom [expr {$y + 0.6}]
        set y [expr {$y + 2.0}]
    }
    set below [expr {$y + 0.6}]
    set cy [expr {$below + $pitch * [lindex $packed $index 0] + 0.6 + $half}]
    foreach dev $devices {
        lassign $dev name w l cx flip
        place $name $type $w $l $cx $cy $flip
    }
    set above [expr {$cy + $half + 0.6}]
    if {$ring eq "last"} {
        set ring_top [expr {$cy + $half + 1.0}]
        guard_ring -2.5 $ring_bottom [expr {$left_end + 1.5}] $ring_top
        guard_ring [expr {$split_x - 1.5}] $ring_bottom [expr {$right_end + 2.5}] $ring_top
        set above [expr {$ring_top + 1.0}]
    }
    lappend bases $below $above
    lappend centres $cy $cy
    set y [expr {$above + $pitch * [lindex $packed [expr {$index + 1}] 0] + 0.6}]
    incr index 2
}

# contacts, columns and tracks
array set span {}
foreach ch $channels base $bases cy $centres pack $packed {
    lassign $ch side chpins
    foreach slot [lindex $pack 1] {
        lassign $slot net i x1 x2
        set ty [expr {$base + $pitch * $i + 0.17}]
        foreach p $chpins {
            lassign $p pnet px dy
            if {$pnet ne $net} continue
            set py [expr {$cy + $dy}]
            if {$side eq "up"} {
                if {$cy != 0.0} { via 1 $px $py }
                rect m2 [expr {$px-0.15}] [expr {$py-0.16}] [expr {$px+0.15}] [expr {$ty+0.19}]
            } else {
                via 1 $px $py
                rect m2 [expr {$px-0.15}] [expr {$ty-0.19}] [expr {$px+0.15}] [expr {$py+0.16}]
            }
            via 2 $px $ty
        }
        if {[info exists spine($net)]} {
            via 3 $spine($net) $ty
            lappend span($net) $ty
        }
        rect m3 $x1 [expr {$ty-0.17}] $x2 [expr {$ty+0.17}]
    }
}

# spines, ports ending 0.6 um above their last track for the label
array set spine_top {}
foreach net [array names spine] {
    set ys [lsort -real $span($net)]
    set x $spine($net)
    set spine_top($net) [expr {[lindex $ys end] + ($net in $ports ? 0.6 : 0.2)}]
    rect m4 [expr {$x-0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x+0.2}] $spine_top($net)
}

# ---------------------------------------------------------------------------
# Ports and output
# ---------------------------------------------------------------------------

set index 1
foreach net $ports {
    if {![info exists spine($net)]} continue
    set x $spine($net)
    set y $spine_top($net)
    box values [u [expr {$x-0.2}]] [u [expr {$y-0.4}]] [u [expr {$x+0.2}]] [u $y]
    label $net c metal4
    port make $index
    incr index
}

# The 5 V marker covers the whole cell so that no device straddles its edge
select top cell
set b [box values]
property MASKHINTS_HVI "[expr {[lindex $b 0]-200}] [expr {[lindex $b 1]-200}] [expr {[lindex $b 2]+200}] [expr {[lindex $b 3]+200}]"

file mkdir build
gds write build/sense.gds
quit -noprompt
