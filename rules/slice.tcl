# ep-weave rule table
#
# Lengths are in microns. Sourcing this file returns the dict. The
# synthesiser, the site LEF and the slice builder read it, and no other
# file repeats its numbers.

set table {}

# row frame
dict set table grid 0.005
dict set table pitch 0.46
dict set table height 6.80
dict set table rail_layer metal1
dict set table rail_width 0.48
dict set table tap_height 0.41
dict set table tap_contact_step 0.46
dict set table nband {0.60 2.10}
dict set table channel {2.10 3.90}
dict set table pband {3.90 5.90}

# wells and markers
dict set table nwell_bottom 3.00
dict set table nwell_over 0.54
dict set table nwell_side 0.34
dict set table hvi_over 0.54
# implant lines: psdm and nsdm meet 0.40 from each rail and at the nwell edge
dict set table implant_tap 0.40
dict set table implant_split 3.00
# The n tip implant (hvntm) is drawn over the whole n band, from 0.185
# above the tap strip to 0.185 above the band, so that abutted cells
# never leave a gap under its 0.70 spacing.
dict set table hvntm_over 0.185

# pins
dict set table pin_offset 0.23
# Landing turned to 0.32 wide by 0.26 tall: lying flat it keeps 0.14 um
# of met1 space to the track 0.40 um away, which standing it did not.
dict set table landing {0.32 0.26}

# in-cell met1 tracks, in order of preference
# The pitch is 0.40, not the 0.34 of the routing grid, because a met1 pad
# around an mcon is 0.23 tall and two pads on 0.34 centres leave 0.11 um.
# The four channel tracks keep a poly contact 0.19 clear of the n band
# and 0.235 clear of the p band (licon.9 with psdm.5a);
# the others run over the bands and reach diffusion contacts only.
dict set table tracks {2.38 2.78 3.18 3.58 1.98 3.98 1.58 4.38 1.18 4.78 5.18 5.58}

# devices
dict set table devices {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}
dict set table gate_length_min 0.50
dict set table width_min 0.42
dict set table fold_tolerance 0.005

# drawing rules of the thick-oxide periphery
dict set table diff_edge 0.15
dict set table diff_space 0.30
dict set table contact 0.17
dict set table contact_gate 0.06
# poly off a diffusion step: a gate beside a taller shared contact stands
# this far from the contact's diffusion (poly.4)
dict set table poly_diff_space 0.075
dict set table diff_over_contact 0.06
dict set table li_width 0.17
dict set table li_over_contact 0.08
dict set table li_space 0.17
dict set table poly_space 0.21
dict set table pc_diff_space 0.19
dict set table pc_pdiff_space 0.235
dict set table poly_endcap 0.13
dict set table poly_over_pc 0.05
dict set table mcon_pad {0.29 0.23}
dict set table met1_width 0.14
dict set table met1_space 0.14

# slice routing
dict set table strap_width 0.60
dict set table strap_via_step 0.46
dict set table row_pitch 0.68
dict set table rows {clk fout mc mcb mod free free free}
# the lowest met3 row, so that the eight rows sit centred between the straps
dict set table row_first 1.02
# Magic's via1 and via2 squares hold their metal enclosures, so they are
# larger than the cuts (via.1a plus 2 x via.4a, via2.1a plus 2 x via2.4)
dict set table via1_size 0.26
dict set table via2_size 0.28
# met2 drops hold a via2, and two drops on neighbouring pin columns keep
# the met2 space; a drop runs on past its last via so that met2 encloses
# via2 by 0.045 in one direction
dict set table drop_width 0.30
dict set table drop_end 0.20
# met3 rows enclose the via2 cut by 0.085 (via2.5), which is 0.38 tall
dict set table row_width 0.38
dict set table met2_space 0.14
dict set table met3_space 0.30

# fixed .mag timestamp, so that two builds are byte-equal
dict set table timestamp 1700000000

set table
