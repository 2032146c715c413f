# vetrama row template: the single source of geometry.
#
# Every rail, well, implant edge, diffusion band, contact band, track and
# grid that any stage of vetrama uses is defined here, once, in microns.
# Each value is recorded with the kit rule(s) that fixed it, so that
# docs/template.md can be generated from this file (src/library/template_doc.tcl).
#
# Coordinates: x = 0 at the cell's left edge, y = 0 at the VGND rail centre
# (the row's bottom edge), y = row_h_um at the VPWR rail centre.
# Rule names are the kit's (sky130 periphery rules as named in the Magic
# tech file and the KLayout deck sky130A_mr.drc).

namespace eval vetrama::tpl {
    variable V      ;# name -> value (um)
    variable ORDER  ;# names in definition order
    variable DOC    ;# name -> {kind rules description}
    array set V {}
    array set DOC {}
    set ORDER {}
}

# def NAME VALUE KIND RULES DESCRIPTION: record one template value; returns VALUE.
proc vetrama::tpl::def {name value kind rules desc} {
    variable V; variable ORDER; variable DOC
    set V($name) $value
    lappend ORDER $name
    set DOC($name) [list $kind $rules $desc]
    return $value
}

# get NAME: returns the template value NAME (um unless the name says otherwise).
proc vetrama::tpl::get {name} {
    variable V
    if {![info exists V($name)]} {
        error "vetrama: template has no value '$name'"
    }
    return $V($name)
}

# snap_um X: returns X rounded to the 0.005 um manufacturing grid.
proc vetrama::tpl::snap_um {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

namespace eval vetrama::tpl {
    # ---------------------------------------------------------------- kit rules
    # The rule values the template is built from (um). Kept here so that no
    # other file needs to know a rule value.
    def grid_um          0.005 rule   {}                 "manufacturing grid"
    def poly_w_um        0.15  rule   {poly.1a}          "minimum poly width (gate length)"
    def poly_space_um    0.21  rule   {poly.2}           "poly to poly spacing"
    def poly_diff_um     0.075 rule   {poly.4}           "poly (not gate) to diffusion spacing"
    def poly_ext_um      0.13  rule   {poly.8}           "poly endcap beyond diffusion"
    def diff_ext_um      0.25  rule   {poly.7}           "diffusion beyond gate"
    def diff_space_um    0.27  rule   {diff/tap.3}       "diffusion to diffusion spacing"
    def w_min_um         0.36  rule   {diff/tap.2}       "transistor width inside areaid.standardc"
    def finger_min_um    0.42  rule   {diff/tap.2}       "narrowest finger drawn: the kit's ngspice models have no bin below 0.42, and Magic extracts a narrower scnfet as special_nfet_01v8"
    def licon_um         0.17  rule   {licon.1}          "licon size (square)"
    def licon_space_um   0.17  rule   {licon.2}          "licon to licon spacing"
    def licon_diff_enc_um 0.04 rule   {licon.5a}         "diffusion enclosure of licon"
    def licon_diff_enc1_um 0.06 rule  {licon.5c}         "diffusion enclosure of licon, one direction"
    def licon_gate_um    0.05  rule   {licon.11a}        "diffusion licon to gate inside areaid.standardc"
    def licon_poly_enc_um 0.05 rule   {licon.8}          "poly enclosure of poly licon"
    def licon_poly_enc1_um 0.08 rule  {licon.8a}         "poly enclosure of poly licon, one direction"
    def pc_ndiff_um      0.19  rule   {licon.14}         "poly licon to diffusion"
    def pc_pdiff_um      0.235 rule   {licon.9 psdm.5a}  "poly licon to p diffusion (npc/psdm)"
    def npc_enc_um       0.10  rule   {licon.15}         "npc enclosure of poly licon (Magic draws npc from the poly contact)"
    def tap_licon_enc1_um 0.12 rule   {licon.7}          "tap enclosure of licon, one direction"
    def tap_area_um2     0.0702 rule  {nsd.10b psd.10b}  "tap minimum area (0.07011) on grid"
    def li_w_um          0.17  rule   {li.1}             "li1 width"
    def li_space_um      0.17  rule   {li.3}             "li1 spacing"
    def li_enc1_um       0.08  rule   {li.5}             "li1 enclosure of licon, one direction"
    def li_area_um2      0.0561 rule  {li.6}             "li1 minimum area"
    def mcon_um          0.17  rule   {ct.1}             "mcon size (square)"
    def mcon_space_um    0.19  rule   {ct.2}             "mcon spacing"
    def m1_w_um          0.14  rule   {met1.1}           "met1 width"
    def m1_space_um      0.14  rule   {met1.2}           "met1 spacing"
    def m1_enc_um        0.03  rule   {met1.4}           "met1 enclosure of mcon"
    def m1_enc1_um       0.06  rule   {met1.5}           "met1 enclosure of mcon, one direction"
    def m1_area_um2      0.083 rule   {met1.6}           "met1 minimum area"
    def nwell_pdiff_um   0.18  rule   {diff/tap.8}       "nwell enclosure of p diffusion"
    def nwell_ndiff_um   0.34  rule   {diff/tap.9}       "n diffusion to nwell spacing"
    def nwell_ntap_um    0.18  rule   {diff/tap.10}      "nwell enclosure of n tap"
    def nwell_ptap_um    0.13  rule   {diff/tap.11}      "p tap to nwell spacing"
    def sdm_enc_um       0.125 rule   {nsd.5a psd.5a}    "implant enclosure of diffusion/tap"
    def sdm_w_um         0.38  rule   {nsd.1 psd.1}      "implant width"

    # ---------------------------------------------------------------- row
    def row_h_um     2.38 row   {}      "row height: 7 tracks of 0.34"
    def track_pitch_um 0.34 row {}      "horizontal (met1) track pitch"
    def track_off_um 0.17 row   {}      "first horizontal track above the row edge"
    def n_tracks     7    row   {}      "horizontal tracks per row"
    def site_w_um    0.46 row   {}      "site width (one vertical track)"
    def site_name    vetrama_site row {} "LEF SITE name (CLASS CORE, SYMMETRY Y)"
    def xtrack_off_um 0.23 row  {}      "first vertical track from the cell's left edge"

    # ---------------------------------------------------------------- rails
    def rail_m1_w_um 0.48 rail  {met1.1 met1.2} "met1 rail width, centred on each row edge (VGND y=0, VPWR y=row_h)"
    def rail_li_w_um 0.17 rail  {li.1}  "li1 rail width, centred on each row edge"
    def rail_mcon_off_um 0.23 rail {ct.1 ct.2} "first rail mcon centre from the cell's left edge; one per site"

    # ---------------------------------------------------------------- diffusion bands (y)
    def poly_y0_um   0.105 band {poly.2}  "lowest poly: half of poly.2 from the row edge (mirrored row faces it)"
    def ndiff_y0_um  0.235 band {poly.8 poly.2} "N diffusion band bottom: poly endcap below it"
    def wn_max_um    0.52  band {}        "widest N finger (Wn + Wp <= 1.315 per finger)"
    def ndiff_y1_um  0.755 band {}        "N diffusion band top (ndiff_y0 + wn_max)"
    def pc_y0_um     0.945 band {licon.14} "gate-contact licon bottom: licon.14 above the N band"
    def pc_y1_um     1.115 band {licon.1} "gate-contact licon top"
    def pcpoly_y0_um 0.865 band {licon.8a poly.4} "gate-contact poly pad bottom"
    def pcpoly_y1_um 1.195 band {licon.8a poly.4} "gate-contact poly pad top"
    def pcpoly_w_um  0.27  band {licon.8} "gate-contact poly pad width (x)"
    def npc_y0_um    [snap_um [expr {[get pc_y0_um] - [get npc_enc_um]}]] band {licon.15 npc.2 licon.4} "npc strip bottom (pc_y0 - npc_enc): every logic cell carries npc across its whole width, so abutting cells' strips meet (npc.2) and a poly licon keeps only poly.2's half of its pad from the cell edge; 0.15 above the highest N licon (licon.4: 0.09)"
    def npc_y1_um    [snap_um [expr {[get pc_y1_um] + [get npc_enc_um]}]] band {licon.15 licon.4} "npc strip top (pc_y1 + npc_enc); 0.2 below the lowest P licon (licon.4: 0.09)"
    def imp_y_um     1.23  band {licon.9 psdm.5a} "nsdm (below) / psdm (above) edge in logic cells (>= 0.11 above the gate-contact licon)"
    def nwell_y0_um  1.13  band {diff/tap.8 diff/tap.9} "nwell bottom edge (1.095 <= y <= 1.17)"
    def nwell_y1_um  2.38  band {nwell.1} "nwell top edge: the row edge, where the mirrored row's nwell meets it"
    def nwell_xext_um 0.19 band {diff/tap.8} "nwell extends this far past the cell's left and right edges"
    def pdiff_y0_um  1.355 band {licon.9 psdm.5a} "P diffusion band bottom: psdm.5a above imp_y"
    def wp_max_um    0.79  band {}        "widest P finger (pdiff_y1 - pdiff_y0)"
    def pdiff_y1_um  2.145 band {poly.8 poly.2} "P diffusion band top: poly endcap above it"
    def poly_y1_um   2.275 band {poly.2}  "highest poly"

    # ---------------------------------------------------------------- poly straps in the band (y)
    # A split gate column carries one net on its N gate and another on its P gate, cut in the
    # band: its N half joins gates of its net beside it by a low strap, its P half by a high one.
    def strap_lo_y0_um [snap_um [expr {[get ndiff_y1_um] + [get poly_diff_um]}]] strap {poly.4} "low poly strap bottom: poly.4 above the N diffusion"
    def strap_lo_y1_um [snap_um [expr {[get strap_lo_y0_um] + [get poly_w_um]}]] strap {poly.1a} "low poly strap top; a split column's N half ends here"
    def strap_hi_y0_um [snap_um [expr {[get strap_lo_y1_um] + [get poly_space_um]}]] strap {poly.2} "high poly strap bottom: poly.2 above the low strap; a split column's P half starts here"
    def strap_hi_y1_um [snap_um [expr {[get strap_hi_y0_um] + [get poly_w_um]}]] strap {poly.1a} "high poly strap top"
    def strap_pdiff_y0_um [snap_um [expr {[get strap_hi_y1_um] + [get poly_diff_um]}]] strap {poly.4} "P diffusion under a high strap (and at the gates it joins) starts here: a P finger there is at most pdiff_y1 - this wide (0.73; the band's 0.79 otherwise)"

    # ---------------------------------------------------------------- li1 (y)
    def bandli_y0_um 0.945 li   {li.5}   "band li1 channel bottom (li1 over the gate-contact licon row)"
    def bandli_y1_um 1.115 li   {li.5}   "band li1 channel top"
    def nli_y1_um    0.775 li   {li.3}   "N strap li1 top: li.3 below the band channel"
    def nli_y0_um    0.255 li   {li.3}   "non-rail N strap li1 bottom: li.3 above the VGND li1 rail"
    def pli_y0_um    1.285 li   {li.3}   "P strap li1 bottom: li.3 above the band channel"
    def pli_y1_um    2.125 li   {li.3}   "non-rail P strap li1 top: li.3 below the VPWR li1 rail"
    def ncon_y0_um   0.295 li   {licon.5c} "lowest N licon on a rail strap"
    def ncon_y0_free_um 0.335 li {li.5}  "lowest N licon on a non-rail strap"
    def ncon_y1_um   0.695 li   {licon.5c li.5} "highest N licon"
    def pcon_y0_um   1.415 li   {licon.5c li.5} "lowest P licon"
    def pcon_y1_um   2.085 li   {licon.5c} "highest P licon on a rail strap"
    def pcon_y1_free_um 2.045 li {li.5}  "highest P licon on a non-rail strap"
    def lowli_y0_um  1.365 li   {li.3}   "low P track li1 bottom: li.3 above a gate-contact pad's li1 (pcpoly_y1 + li_space)"
    def lowli_y1_um  1.535 li   {li.1}   "low P track li1 top (lowli_y0 + li_w): a wire along the bottom of the P diffusion, under the P straps it passes"
    def pcon_y0_low_um 1.785 li {li.3 li.5} "lowest P licon on a strap that a low P track wire of another net passes (lowli_y1 + li_space + li_enc1)"

    # ---------------------------------------------------------------- met1 rows inside cells (y)
    def m1_rows_um   {0.51 1.03 1.31 1.59 1.87} m1 {met1.1 met1.2 met1.4} "in-cell met1 rows N B Q R P: mcon on the N straps, the band and the P straps; Q and R are wire-only (0.28 pitch, an mcon pad on B or P blocks its neighbour in the same column)"

    # ---------------------------------------------------------------- x grid
    def diff_edge_x_um 0.135 x  {diff/tap.3} "diffusion to cell edge: half of diff/tap.3"
    def gate_pitch_um  0.42  x  {licon.1 licon.11a poly.1a} "contacted gate pitch: 0.17 + 2*0.05 + 0.15"
    def ncgate_pitch_um 0.36 x  {poly.2 poly.1a} "uncontacted gate pitch (series gates)"
    def pad_pitch_um   0.48  x  {licon.8 poly.2} "pitch of two gate-contact pads in the band"
    def pad_gate_um    0.42  x  {licon.8 poly.2} "gate-contact pad centre to a neighbouring gate"
    def pad_shift_um   0.06  x  {licon.8} "a gate-contact pad on the slot beside its gate leans this far toward the gate (its poly then overlaps the gate's: the default, which the variant on the slot's centre replaces where that is narrower)"
    def break_um       0.52  x  {diff/tap.3 licon.5a} "contact to contact across a diffusion break"
    def band_jog_um    0.075 x  {li.1 li.3} "a band node's li1 (and the column's vertical li1 through it) may stand this far beside its column's centre, where that lets a wire pass between two pads (hd's nand3 crosses 0.08 off its contact column); 0.095 of it stays on the centred li1 it continues"
    def pad_gate_shift_um [snap_um [expr {[get li_space_um] + [get li_w_um] - [get band_jog_um] - [get gate_pitch_um] / 2.0}]] x {li.1 li.3} "a gate-contact pad on its gate column may stand this far beside the column's centre, upright (its poly pad still over the gate's poly on both sides): the least that lets the band li1 of the slot beside it, standing band_jog beside its own centre, keep li1 spacing from the pad's li1 at the contact-to-gate pitch (einvp_2's TE_B beside the TE pad)"

    # ---------------------------------------------------------------- taps
    def tap_x0_um    0.135 tap  {diff/tap.3} "tap diffusion left edge (0.27 to a neighbour's diffusion)"
    def tap_x1_um    0.325 tap  {diff/tap.3} "tap diffusion right edge"
    def tap_strip_um 0.19  tap  {nsd.1 psd.1} "every cell's edge implant reaches this far past the row edge; tap cells keep the logic polarity in a strip +-0.19 about each edge"
    def ptap_y0_um   0.315 tap  {psd.5a}  "p tap bottom: psdm.5a above the nsdm edge strip"
    def ptap_y1_um   0.725 tap  {licon.7 psd.10b} "p tap top (0.41 tall: licon.7 both sides of its licon)"
    def tap_psdm_y1_um 0.85 tap {psd.2 nsd.2} "top of the tap's psdm: 0.38 below imp_y, so it never meets a logic cell's psdm corner to corner"
    def ntap_y0_um   1.655 tap  {licon.7 nsd.10b diff/tap.10} "n tap bottom"
    def ntap_y1_um   2.065 tap  {nsd.5a}  "n tap top: nsd.5a below the psdm edge strip"
}
