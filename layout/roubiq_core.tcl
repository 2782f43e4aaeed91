# roubiq_core: layout of the ROUBIQ filter core (architecture, "Layout of the core").
# Three ZC-CFTA cells X1..X3 (zc_cfta_x1, _x2, _x3), the res_high_po R and the MIM array
# of C1 and C2, drawn flat in one cell by Magic with the kit's single-device procedures
# (sky130A.tcl).
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/roubiq_core.tcl          (from the project root; writes build/layout/)
#
# Plan. Each cell is a stack of device rows; every row has a routing channel above it
# with one metal-3 track per net, reached by a vertical metal-2 stub from each diffusion
# stripe, gate bar, tap or terminal; a track ends at its last pin. A net used in more
# than one row runs on a vertical metal-4 spine: a cell's own (inner) net beside its
# pins, a port or probed net to the right of all rows, where spines whose heights do
# not overlap share a column, and the follower inputs F1..F3 left of all rows. The MIM
# array lies at the bottom, then X3, X2, X1 and the input resistor R.
#
# Matching (architecture, "Mismatch" and "Layout of the core"):
# - The undegenerated mirrors (the tail and bias sinks on IBIAS, the VBP sources) are
#   one multi-finger device each: diode and copies share gate, source and diffusion,
#   and their drain stripes are placed common-centroid (mirror-symmetric about the
#   middle of the device), so a gradient moves every copy alike.
# - A degenerated mirror has a source of its own for each copy, so its copies are
#   single devices side by side in one row, in the same orientation, with the diode in
#   the middle; their degeneration resistors are a bank of like bars beside them, in
#   the same order as the devices and between two dummy bars. Cascodes, which set no
#   ratio, are a device each, in a row of their own next to their mirror's.
# - Each OTA pair is ABBA; the halves sit in their own isolated p-wells (one deep
#   n-well, n-well walls between the islands) because each body is tied to its source.
# - R and each R_S are single straight res_high_po bars (no bends, no extra heads),
#   between two dummy bars that give them the same neighbours on both sides. A long
#   bias resistor is cut into equal straight bars in series (LVS merges them).
# - Every res_high_po lies on the p-substrate (its body is VSS in the schematic), so the
#   p-side mirrors sit on n-well islands beside their resistor banks.
# - C1 (6 units) and C2 (3 units) share one 3x3 array, C2 on the diagonal so both have
#   the same centroid and each row and column holds one C2 and two C1 units; a ring of
#   16 dummy units gives every active unit the same surroundings, and every unit joins
#   its net by a tab of the same shape. The routes from the array to the cells are not
#   in 2:1: the extracted C1/C2 is read from the extraction, not assumed.

# ---------------------------------------------------------------------------------
# Device groups of zc_cfta: one line a group. W and L per device of the schematic,
# n devices (units) in parallel, each drawn as nf fingers of W/nf. A resize of the
# cell is an edit of this table and of the passives below (and of the row plan if a
# group is added).
#   group  model            W     L    n  nf  D     G      S     B
set groups {
  MB1    nfet_01v8        5     4     4  1   XB    IBIAS  VSS   VSS
  MT1    nfet_01v8        5     4     4  1   SA    IBIAS  VSS   VSS
  MT2    nfet_01v8        5     4     4  1   SB    IBIAS  VSS   VSS
  MNR    nfet_01v8        5     4     1  1   XR    IBIAS  VSS   VSS
  MNR2   nfet_01v8        5     4     1  1   VCP   IBIAS  VSS   VSS
  MNZ    nfet_01v8        5     4     6  1   YZ    IBIAS  VSS   VSS
  MNC    nfet_01v8        5     4     6  1   YC    IBIAS  VSS   VSS
  MB2    nfet_01v8_lvt    4     1     1  2   IBIAS REF    XB    XB
  M1A    nfet_01v8_lvt    4     1     1  2   DA    Z      SA    SA
  M1B    nfet_01v8_lvt    4     1     1  2   DB    REF    SB    SB
  MNZK   nfet_01v8_lvt    24    1     1  4   Z     REF    YZ    VSS
  MNCK   nfet_01v8_lvt    24    1     1  4   ZC    REF    YC    VSS
  MNRK   nfet_01v8_lvt    4     1     1  1   VBP   REF    XR    VSS
  MPA    pfet_01v8        16    0.25  1  1   UA    DA     SPA   VDD
  MPP1   pfet_01v8        16    0.25  1  1   UP1   DA     SPP1  VDD
  MPP2   pfet_01v8        16    0.25  1  1   UP2   DA     SPP2  VDD
  MPP3   pfet_01v8        16    0.25  1  1   UP3   DA     SPP3  VDD
  MPAN   pfet_01v8        16    0.25  1  1   UAN   DA     SPAN  VDD
  MPB    pfet_01v8        16    0.25  1  1   UB    DB     SPB   VDD
  MPN1   pfet_01v8        16    0.25  1  1   UN1   DB     SPN1  VDD
  MPN2   pfet_01v8        16    0.25  1  1   UN2   DB     SPN2  VDD
  MPBN   pfet_01v8        16    0.25  1  1   UBN   DB     SPBN  VDD
  MFI    pfet_01v8        24    0.3   1  3   UFI   PI     SFI   VDD
  MFZ    pfet_01v8        24    0.3   1  3   UFZ   PI     SFZ   VDD
  MFC    pfet_01v8        24    0.3   1  3   UFC   PI     SFC   VDD
  MPF    pfet_01v8        16    6     6  2   YF    VBP    VDD   VDD
  MPT    pfet_01v8        16    6     1  2   AT    VBP    VDD   VDD
  MPR    pfet_01v8        16    6     1  2   UR    VBP    VDD   VDD
  MPT2   pfet_01v8        8     6     1  2   VCN   VBP    VDD   VDD
  MPCP   pfet_01v8        0.84  2.5   1  1   VCP   VCP    SCP   VDD
  MKA    pfet_01v8        24    0.5   1  3   DA    VCP    UA    VDD
  MKB    pfet_01v8        24    0.5   1  3   DB    VCP    UB    VDD
  MKP1   pfet_01v8        24    0.5   1  3   XP1   VCP    UP1   VDD
  MKP2   pfet_01v8        24    0.5   1  3   XP2   VCP    UP2   VDD
  MKP3   pfet_01v8        24    0.5   1  3   XP3   VCP    UP3   VDD
  MKN1   pfet_01v8        24    0.5   1  3   XN1   VCP    UN1   VDD
  MKN2   pfet_01v8        24    0.5   1  3   XN2   VCP    UN2   VDD
  MKBN   pfet_01v8        24    0.5   1  3   NB    VCP    UBN   VDD
  MKAN   pfet_01v8        24    0.5   1  3   NA    VCP    UAN   VDD
  MKF    pfet_01v8        24    0.5   1  3   F     VCP    YF    VDD
  MKII   pfet_01v8        24    0.5   1  3   PI    VCP    UFI   VDD
  MKZ    pfet_01v8        24    0.5   1  3   Z     VCP    UFZ   VDD
  MKC    pfet_01v8        24    0.5   1  3   ZC    VCP    UFC   VDD
  MKR    pfet_01v8        2     0.5   1  1   VBP   VCP    UR    VDD
  MK2    pfet_01v8_lvt    4     0.35  1  1   Z     CLAMPB REF   VDD
  MNB    nfet_01v8        4     0.5   1  1   VB    NB     SNB   VSS
  MNP1   nfet_01v8        4     0.5   1  1   VP1   NB     SNP1  VSS
  MNP2   nfet_01v8        4     0.5   1  1   VP2   NB     SNP2  VSS
  MNP3   nfet_01v8        4     0.5   1  1   VP3   NB     SNP3  VSS
  MNA    nfet_01v8        4     0.5   1  1   VA    NA     SNA   VSS
  MNN1   nfet_01v8        4     0.5   1  1   VN1   NA     SNN1  VSS
  MNN2   nfet_01v8        4     0.5   1  1   VN2   NA     SNN2  VSS
  MND    nfet_01v8_lvt    16    1     1  4   VD    D      SND   VSS
  MNI    nfet_01v8_lvt    16    1     1  4   YI    D      SNI   VSS
  MLB    nfet_01v8        8     0.5   1  2   NB    VCN    VB    VSS
  MLP1   nfet_01v8        8     0.5   1  2   XP1   VCN    VP1   VSS
  MLP2   nfet_01v8        8     0.5   1  2   XP2   VCN    VP2   VSS
  MLP3   nfet_01v8        8     0.5   1  2   XP3   VCN    VP3   VSS
  MLA    nfet_01v8        8     0.5   1  2   NA    VCN    VA    VSS
  MLN1   nfet_01v8        8     0.5   1  2   XN1   VCN    VN1   VSS
  MLN2   nfet_01v8        8     0.5   1  2   XN2   VCN    VN2   VSS
  MLD    nfet_01v8        2.5   0.5   1  1   D     VCN    VD    VSS
  MNIK   nfet_01v8        2.5   0.5   1  1   PI    VCN    YI    VSS
  MAL1   nfet_01v8_lvt    1     1     1  1   AL    AL     VSS   VSS
  MAL2   nfet_01v8_lvt    1     1     1  1   GC    AL     VSS   VSS
  MNCN   nfet_01v8        0.5   4     1  1   VCN   VCN    SCN   VSS
  MK1    nfet_01v8_lvt    2     0.35  1  1   Z     CLAMP  REF   VSS
  MS1    nfet_01v8        0.42  0.15  1  1   IBIAS PD     VSS   VSS
  MS4    nfet_01v8        0.42  0.15  1  1   NA    PD     VSS   VSS
  MS5    nfet_01v8        0.42  0.15  1  1   NB    PD     VSS   VSS
  MS8    nfet_01v8        0.42  0.15  1  1   GC    PD     F     VSS
  MS10   nfet_01v8        0.42  0.15  1  1   D     PD     VSS   VSS
  MS11   nfet_01v8        0.42  0.15  1  1   AL    PD     VSS   VSS
  MS12   nfet_01v8        0.42  0.15  1  1   VCN   PD     VSS   VSS
  MS2    pfet_01v8        0.42  0.15  1  1   DA    PDB    VDD   VDD
  MS3    pfet_01v8        0.42  0.15  1  1   DB    PDB    VDD   VDD
  MS6    pfet_01v8        0.42  0.15  1  1   VBP   PDB    VDD   VDD
  MS7    pfet_01v8        0.42  0.15  1  1   VCP   PDB    VDD   VDD
  MS9    pfet_01v8        0.42  0.15  1  1   PI    PDB    VDD   VDD
  MA1    pfet_01v8_lvt    8     0.5   1  2   AL    REF    AT    AT
  MA2    pfet_01v8_lvt    8     0.5   1  2   GC    F      AT    AT
  MC     pfet_01v8_lvt    24    0.35  1  4   D     GC     F     F
  MWD    pfet_01v8        16    6     1  1   DET   VBP    VDD   VDD
  MWU    pfet_01v8        0.42  0.5   1  1   DET   BST    VDD   VDD
  MWIP   pfet_01v8        0.42  0.5   1  1   BST   DET    VDD   VDD
  MWS    nfet_01v8        0.84  2.7   1  1   WS    IBIAS  VSS   VSS
  MWSW   nfet_01v8        0.42  0.15  1  1   DET   BST    WS    VSS
  MWR    nfet_01v8        0.42  0.15  1  1   DET   PD     VSS   VSS
  MWIN   nfet_01v8        0.42  0.15  1  1   BST   DET    VSS   VSS
  MWB    nfet_01v8        1     0.15  1  1   VBP   BST    WB    VSS
  MWL    nfet_01v8        10    1     1  1   WB    IBIAS  VSS   VSS
}
# Passives of the cell and of the core: res_high_po W x L (as in the schematic; each
# bar is drawn 0.16 um short, the length that Magic adds back at extraction, and a
# resistor longer than maxbar is cut into equal bars in series), MIM W x L per unit
# (plus: top plate). A bar's plus end is drawn at its left head: RCP is written SCP
# to VDD so that its SCP end lies next to MPCP, which stands left of it (the VCP
# diode then sits among the cascode gates it drives).
#   name  kind  W     L     plus minus
set passives {
  RS    res   1     67    SB   SA
  CS    mim   15.5  15.5  SA   SB
  CC    mim   2.5   2.5   GC   VSS
  RPA   res   1     33    VDD  SPA
  RPP1  res   1     33    VDD  SPP1
  RPP2  res   1     33    VDD  SPP2
  RPP3  res   1     33    VDD  SPP3
  RPAN  res   1     33    VDD  SPAN
  RPB   res   1     33    VDD  SPB
  RPN1  res   1     33    VDD  SPN1
  RPN2  res   1     33    VDD  SPN2
  RPBN  res   1     33    VDD  SPBN
  RFI   res   1     24    VDD  SFI
  RFZ   res   1     24    VDD  SFZ
  RFC   res   1     24    VDD  SFC
  RNB   res   1     44.67 SNB  VSS
  RNP1  res   1     44.67 SNP1 VSS
  RNP2  res   1     44.67 SNP2 VSS
  RNP3  res   1     44.67 SNP3 VSS
  RNA   res   1     44.67 SNA  VSS
  RNN1  res   1     44.67 SNN1 VSS
  RNN2  res   1     44.67 SNN2 VSS
  RND   res   1     20    SND  VSS
  RNI   res   1     20    SNI  VSS
  RCP   res   1     100   SCP  VDD
  RCN   res   1     585   SCN  VSS
  R     res   1     64    VIN  Z1
  CU    mim   29.56 29.56 -    VSS
}
# The longest bar drawn: R and R_S (about 65 um) stay single bars; only the long bias
# resistors (RCN in nine bars, RCP in two) are cut, at 70 um so that RCN's bank is no
# wider than the rows beside it. Each bar of a cut resistor should be a whole number of
# microns long: the extraction reads a bar's L to the micron (584 um in nine bars read
# 576). The resistors that set Gm*R are never cut (architecture, "Layout of the core"):
# a resize beyond maxbar stops the script.
set maxbar 70.0
set straight {R RS}
# Output copies: the groups that build each mirrored output, and the minus side's
# diode leg (NA), which only the XN outputs need. A cell drops the groups of every
# output it does not build (design review S4); all else stays identical.
set copies {
  XP1       {MPP1 RPP1 MKP1 MNP1 RNP1 MLP1}
  XP2       {MPP2 RPP2 MKP2 MNP2 RNP2 MLP2}
  XP3       {MPP3 RPP3 MKP3 MNP3 RNP3 MLP3}
  XN1       {MPN1 RPN1 MKN1 MNN1 RNN1 MLN1}
  XN2       {MPN2 RPN2 MKN2 MNN2 RNN2 MLN2}
  {XN1 XN2} {MPAN RPAN MKAN MNA RNA MLA MS4}
}
# The three cells: their nets in zc_cfta's port order ("-" for an output that the
# variant does not build), as in the core's netlist.
set cellports {VDD VSS REF IBIAS PD PDB CLAMP CLAMPB F Z ZC XP1 XP2 XP3 XN1 XN2}
set cells {
  X1 {VDD VSS REF IB1 PDI PDB VSS   VDD    F1 Z1 IBP2 F3  IBS IAP -  -  }
  X2 {VDD VSS REF IB2 PDI PDB CLAMP CLAMPB F2 Z2 IBP1 ILP -   -   F3 -  }
  X3 {VDD VSS REF IB3 PDI PDB CLAMP CLAMPB F3 Z3 IHP  F2  -   -   F1 IAP}
}
# C2 on the diagonal of the 3x3 core of the array, C1 elsewhere (rows bottom up).
set capplan {{C1 C1 C2} {C1 C2 C1} {C2 C1 C1}}
set capnet {C1 Z2 C2 Z3}

# Row plan of one cell, bottom up. Row kinds: n (p-substrate, body VSS), p (n-well at
# VDD), iso (deep n-well with isolated p-well islands). Elements:
#   cc G..   one multi-finger device: groups with one gate and source, common-centroid
#   one G    one group alone          abba A B  two groups A B A in one well (pair)
#   isl NET {el..}  an isolated p-well island of an iso row, body NET
#   nw NET {el..}   an n-well island with its body NET
#   res R..  a bank of res_high_po bars between two dummies    mim C  a MIM cap
# A degenerated mirror is a res bank and its devices in the same order beside it,
# diode in the middle.
# Rows are stacked so that the rows sharing a mirror-gate or bias net are neighbours
# (shorter spines): the P mirror, its cascodes (VCP gates), the VBP sources and the
# followers sit together; the N cascodes, N mirror and the D row above them. The
# power-down switches, MNRK and MNR2's stripe stand at the left ends of their rows,
# where the spines of the nets they touch run; the VCN diode MNCN before its RCN.
# The VBP wake booster (MW*) fills the right end of the P mirror row, which VBP's spine
# passes and whose channel has VDD already; its pfets on an n-well island there, so that
# its detector node DET stays one short track (spread over three rows it carried 42 fF
# of wiring and tripped late); none sets a ratio.
set rowplan {
  {n   {cc MB1 MT1 MT2 MNR2 MNR MNZ MNC}}
  {n   {one MNRK} {res RS} {mim CS} {one MNZK} {one MNCK} {one MK1}}
  {iso {isl SA {{one M1A/a}}} {isl SB {{one M1B}}} {isl SA {{one M1A/b}}} {isl XB {{one MB2}}}}
  {n   {res RPP1 RPP2 RPA RPP3 RPAN}
       {nw VDD {{one MPP1} {one MPP2} {one MPA} {one MPP3} {one MPAN}}}
       {res RPN1 RPB RPN2 RPBN} {nw VDD {{one MPN1} {one MPB} {one MPN2} {one MPBN}}}
       {one MWB} {one MWL} {one MWS} {one MWSW} {one MWR} {one MWIN}
       {nw VDD {{one MWIP} {one MWU} {one MWD}}}}
  {p   {one MKA} {one MKB} {one MKP1} {one MKP2} {one MKP3} {one MKN1} {one MKN2}
       {one MKBN} {one MKAN} {one MKR} {one MKF} {one MKII} {one MKZ} {one MKC}}
  {p   {one MS2} {one MS3} {one MS6} {one MS7} {one MS9} {one MPT2} {cc MPF MPT MPR}
       {one MK2}}
  {n   {res RFZ RFI RFC} {nw VDD {{one MFZ} {one MFI} {one MFC}}}
       {nw VDD {{one MPCP}}} {res RCP}}
  {n   {one MLP1} {one MLP2} {one MLB} {one MLP3} {one MLN1} {one MLA} {one MLN2}
       {one MLD} {one MNIK}}
  {n   {res RNP1 RNP2 RNB RNP3} {one MNP1} {one MNP2} {one MNB} {one MNP3}
       {res RNN1 RNA RNN2} {one MNN1} {one MNA} {one MNN2}}
  {n   {res RND RNI} {one MND} {one MNI} {cc MAL1 MAL2} {one MS1} {one MS4} {one MS5}
       {one MS8} {one MS10} {one MS11} {one MS12} {one MNCN} {res RCN}}
  {n   {nw AT {{abba MA1 MA2}}} {nw F {{one MC}}} {mim CC}}
}
# Nets drawn wide (supplies), and the labels that benches probe inside each cell
# (design review S8: the follower loop around XMA2).
set wide {VDD 2.0 VSS 2.0}
set probes {GC AT}
set ports {VDD VSS REF VIN PDI PDB CLAMP CLAMPB IB1 IB2 IB3 ILP IHP IBP1 IBP2 IBS IAP}
set inner {Z1 Z2 Z3 F1 F2 F3}
# Inner nets whose spines run left of all rows (below, Spines).
set leftsp {F1 F2 F3}
# Inner nets of a cell that the mirror and bias accuracy hangs on (mirror gates, bias
# lines, the degenerated sources): their tracks take the top of each channel and a
# wider gap, so no other stub crosses them and no neighbour runs at minimum spacing.
set quiet {DA DB NA NB PI D VCP VBP VCN SA SB}
set QGAP 0.8

# ---------------------------------------------------------------------------------
# Geometry helpers (um; the internal grid is 5 nm).
set TRK 0.4      ;# track and spine width, metal 3 and metal 4
set PITCH 0.8
proc g {x} {return [format %.3f [expr {round($x*200.0)/200.0}]]}
proc bx {x1 y1 x2 y2} {box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um}
proc rect {layer x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; paint $layer}
proc v1 {x y} {bx [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]; sky130::via1_draw}
# A via1 whose metal-1 margin runs along a vertical stripe (the kit's runs across it,
# too wide for stripes at the 0.44 um pitch of L = 0.15 um fingers).
proc v1v {x y} {
  rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
  rect m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {bx [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw}
proc v3 {x y} {bx [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]; sky130::via3_draw}
proc wid {net} {if {[dict exists $::wide $net]} {return [dict get $::wide $net]}; return $::TRK}

# A stub: a metal-2 line from a via1 at (x, y) up to the channel track of net.
# The channel is laid out once the row is complete, so stubs are recorded first.
proc stub {net x y} {lappend ::stubs [list $net $x $y]}

# Read a cell that the kit drew: its rectangles by layer (um, the cell's own
# coordinates), and the offset at which instance inst of it sits in the core.
proc magparse {inst} {
  set cd [instance list celldef $inst]
  writeall force $cd
  set f [open $cd.mag]; set txt [read $f]; close $f
  set layer ""; set d [dict create]; set bb {1e9 1e9 -1e9 -1e9}
  foreach ln [split $txt \n] {
    if {[regexp {^<< (\S+) >>} $ln -> layer]} continue
    if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $ln -> a b c e]} continue
    if {$layer in {checkpaint properties labels}} continue
    set r [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$e/200.0}]]
    dict lappend d $layer $r
    lassign $bb x1 y1 x2 y2
    set bb [list [expr {min($x1,$a/200.0)}] [expr {min($y1,$b/200.0)}] \
               [expr {max($x2,$c/200.0)}] [expr {max($y2,$e/200.0)}]]
  }
  if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $txt -> a b c e]} {
    set bb [list [expr {$a/200.0}] [expr {$b/200.0}] [expr {$c/200.0}] [expr {$e/200.0}]]
  }
  select cell $inst
  lassign [box values] gx gy
  select clear
  dict set d offset [list [expr {$gx/200.0-[lindex $bb 0]}] [expr {$gy/200.0-[lindex $bb 1]}]]
  dict set d bbox $bb
  return $d
}
# The union of a list of rectangles.
proc union {rs} {
  set u {1e9 1e9 -1e9 -1e9}
  foreach r $rs {
    lassign $u a b c d
    set u [list [expr {min($a,[lindex $r 0])}] [expr {min($b,[lindex $r 1])}] \
             [expr {max($c,[lindex $r 2])}] [expr {max($d,[lindex $r 3])}]]
  }
  return $u
}

# Place a kit MOS device of nf fingers with its bounding box's lower left at (x, y).
# stripes: the net of each diffusion stripe, left to right; gate: the gate net.
# Every stripe gets a via1 and a stub; the gate contacts are joined by a metal-1 bar
# whose left end, beyond the device, carries the gate's stub.
proc mos {x y model w l nf gate stripes} {
  global ninst
  incr ninst
  set inst d$ninst
  bx $x $y $x $y
  magic::gencell sky130::sky130_fd_pr__$model $inst w [g $w] l $l nf $nf m 1 \
      guard 0 topc 1 botc 0
  set d [magparse $inst]
  set st {}
  foreach k {ndiffc pdiffc} {if {[dict exists $d $k]} {set st [concat $st [dict get $d $k]]}}
  set st [lsort -real -index 0 $st]
  set gt [lsort -real -index 0 [dict get $d polycont]]
  set bb [dict get $d bbox]
  lassign [dict get $d offset] dx dy
  if {[llength $st] != [llength $stripes]} {error "$model nf=$nf: [llength $st] stripes, [llength $stripes] nets"}
  foreach r $st net $stripes {
    lassign $r a b c d
    set cx [expr {($a+$c)/2+$dx}]; set cy [expr {($b+$d)/2+$dy}]
    v1v $cx $cy; stub $net $cx $cy
  }
  set gx0 [expr {[lindex $bb 0]+$dx-0.45}]
  set gy [expr {([lindex $gt 0 1]+[lindex $gt 0 3])/2+$dy}]
  rect m1 [expr {$gx0-0.18}] [expr {$gy-0.115}] [expr {[lindex $gt end 2]+$dx+0.06}] [expr {$gy+0.115}]
  v1 $gx0 $gy; stub $gate $gx0 $gy
  return [list [expr {[lindex $bb 2]+$dx}] [expr {[lindex $bb 3]+$dy}] \
      [expr {[lindex $st 0 1]+$dy}] [expr {[lindex $st 0 3]+$dy}]]
}

# A tap column at x from y1 to y2 (p+ in p-substrate or p-well, n+ in n-well),
# joined to net by a stub.
proc tap {x y1 y2 type net} {
  bx [expr {$x-0.085}] [expr {$y1+0.12}] [expr {$x+0.085}] [expr {$y2-0.12}]
  if {$type eq "p"} {sky130::subconn_draw} else {
    paint nsc
    rect li [expr {$x-0.085}] [expr {$y1+0.04}] [expr {$x+0.085}] [expr {$y2-0.04}]
    rect nsd [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2
  }
  bx [expr {$x-0.085}] [expr {$y1+0.12}] [expr {$x+0.085}] [expr {$y2-0.12}]
  sky130::mcon_draw vert
  set ym [expr {($y1+$y2)/2}]
  v1v $x $ym; stub $net $x $ym
}

# Common-centroid order of drain stripes: each member's stripes split evenly about the
# middle, members interleaved, odd leftovers in the middle.
proc ccorder {names counts} {
  set left {}; set mid {}
  set more 1
  foreach n $names k $counts {dict set half $n [expr {$k/2}]; if {$k % 2} {lappend mid $n}}
  while {$more} {
    set more 0
    foreach n $names {
      if {[dict get $half $n] > 0} {lappend left $n; dict incr half $n -1; set more 1}
    }
  }
  return [concat $left $mid [lreverse $left]]
}

# Look a group up in the table.
proc grp {name} {
  foreach {n model w l cnt nf d gg s b} $::groups {
    if {$n eq $name} {return [list $model $w $l $cnt $nf $d $gg $s $b]}
  }
  error "no group $name"
}

# Net of a cell's net in the core: a port of zc_cfta takes the instance's net.
proc net {inst n} {
  if {$inst eq "TOP"} {return $n}
  set i [lsearch -exact $::cellports $n]
  if {$i >= 0} {return [lindex $::pmap $i]}
  return ${inst}_$n
}

# An element without the groups that the cell does not build ("" if none is left).
proc prune {el drop} {
  switch [lindex $el 0] {
    cc - res {
      set keep [list [lindex $el 0]]
      foreach n [lrange $el 1 end] {if {$n ni $drop} {lappend keep $n}}
      if {[llength $keep] > 1} {return $keep}
      return ""
    }
    one - mim {if {[lindex [split [lindex $el 1] /] 0] in $drop} {return ""}; return $el}
    nw - isl {
      set subs {}
      foreach sub [lindex $el 2] {set sub [prune $sub $drop]; if {$sub ne ""} {lappend subs $sub}}
      if {[llength $subs] == 0} {return ""}
      return [list [lindex $el 0] [lindex $el 1] $subs]
    }
    default {return $el}
  }
}

# Draw one element at x, y (bottom). Returns its right edge and top.
proc element {x y el inst} {
  set kind [lindex $el 0]
  switch $kind {
    one {
      # A group alone; "G/a" and "G/b" are the two halves of an ABBA pair.
      lassign [split [lindex $el 1] /] name half
      lassign [grp $name] model w l cnt nf d gg s b
      set f [expr {$cnt*$nf}]
      if {$half ne ""} {set f [expr {$f/2}]}
      set st {}
      for {set i 0} {$i <= $f} {incr i} {
        lappend st [net $inst [expr {$i % 2 ? $d : $s}]]
      }
      if {$half eq "b"} {set st [lreverse $st]}
      return [mos $x $y $model [expr {double($w)/$nf}] $l $f [net $inst $gg] $st]
    }
    cc {
      # One device for a mirror: shared gate and source, drains common-centroid.
      set names [lrange $el 1 end]
      set ends {}; set pairs {}; set cnts {}
      foreach n $names {
        lassign [grp $n] model w l cnt nf d gg s b
        set f [expr {$cnt*$nf}]
        if {$f % 2} {lappend ends $n}
        lappend cnts [expr {$f/2}]
      }
      if {[llength $ends] > 2} {error "cc $names: more than two odd groups"}
      set st [net $inst $s]
      foreach n [ccorder $names $cnts] {
        lappend st [net $inst [lindex [grp $n] 5]] [net $inst $s]
      }
      if {[llength $ends] > 0} {set st [linsert $st 0 [net $inst [lindex [grp [lindex $ends 0]] 5]]]}
      if {[llength $ends] > 1} {lappend st [net $inst [lindex [grp [lindex $ends 1]] 5]]}
      return [mos $x $y $model [expr {double($w)/$nf}] $l [expr {[llength $st]-1}] [net $inst $gg] $st]
    }
    abba {
      # A B A in one well: A split in halves at both ends, B in the middle.
      lassign $el - a bb
      set r [element $x $y [list one $a/a] $inst]
      set r2 [element [expr {[lindex $r 0]+1.2}] $y [list one $bb] $inst]
      set r3 [element [expr {[lindex $r2 0]+1.2}] $y [list one $a/b] $inst]
      return [list [lindex $r3 0] [expr {max([lindex $r 1],[lindex $r2 1],[lindex $r3 1])}] \
          [lindex $r 2] [lindex $r 3]]
    }
    nw - isl {
      # A well island: a tap column to the body net, then the island's elements.
      lassign $el - body subs
      set xe [expr {$x+1.6}]; set top $y; set y1 1e9; set y2 -1e9
      foreach sub $subs {
        set r [element $xe $y $sub $inst]
        set xe [expr {[lindex $r 0]+1.2}]; set top [expr {max($top,[lindex $r 1])}]
        set y1 [expr {min($y1,[lindex $r 2])}]; set y2 [expr {max($y2,[lindex $r 3])}]
      }
      tap [expr {$x+0.3}] $y1 $y2 [expr {$kind eq "nw" ? "n" : "p"}] [net $inst $body]
      if {$kind eq "nw"} {rect nwell [expr {$x-0.2}] [expr {$y-0.2}] [expr {$xe-0.9}] [expr {$top+0.2}]}
      return [list [expr {$xe-1.2}] $top $y1 $y2]
    }
    res {
      # A bank of like bars, bottom up in the order given, between two dummy bars
      # whose heads are on VSS. A resistor longer than maxbar is cut into equal bars
      # that a local-interconnect strap joins head to head (alternate ends). Each bar's
      # terminals take a slot of their own along the heads, so that the metal-2 stubs
      # of the lower bars pass the upper bars' contacts.
      set bars {}
      set lmax 0
      foreach r [lrange $el 1 end] {
        lassign [dict get $::pas $r] - w l p m
        set k [expr {int(ceil($l/$::maxbar - 1e-9))}]
        if {$k > 1 && $r in $::straight} {error "$r (L = $l) would be cut: raise maxbar"}
        set lb [expr {$l/$k-0.16}]
        set lmax [expr {max($lmax,$lb)}]
        for {set j 0} {$j < $k} {incr j} {
          set n1 [expr {$j == 0 ? [net $inst $p] : ""}]
          set n2 [expr {$j == $k-1 ? [net $inst $m] : ""}]
          # Odd bars of a cut resistor run right to left.
          if {$j % 2} {lassign [list $n2 $n1] n1 n2}
          lappend bars [list $n1 $n2 $lb $w [expr {$j < $k-1 ? ($j % 2 ? "l" : "r") : ""}]]
        }
      }
      set bars [concat [list [list VSS VSS $lmax $w ""]] $bars [list [list VSS VSS $lmax $w ""]]]
      set nb [llength $bars]
      set hd [expr {0.76+0.7*($nb-1)}]
      set x1 [expr {$x+$hd}]
      set yb [expr {$y+0.2}]
      set i 0
      foreach bar $bars {
        lassign $bar n1 n2 lb w strap
        set x2 [expr {$x1+$lb}]
        rect xhrpoly $x1 $yb $x2 [expr {$yb+$w}]
        rect xpc $x $yb $x1 [expr {$yb+$w}]
        rect xpc $x2 $yb [expr {$x2+$hd}] [expr {$yb+$w}]
        foreach xh [list [expr {$x+0.38+0.7*$i}] [expr {$x2+0.38+0.7*$i}]] nn [list $n1 $n2] {
          if {$nn eq ""} continue
          bx [expr {$xh-0.3}] [expr {$yb+$w/2-0.085}] [expr {$xh+0.3}] [expr {$yb+$w/2+0.085}]
          sky130::mcon_draw horz
          v1 $xh [expr {$yb+$w/2}]; stub $nn $xh [expr {$yb+$w/2}]
        }
        if {$strap eq "r"} {rect li [expr {$x2+0.1}] [expr {$yb+$w}] [expr {$x2+$hd-0.1}] [expr {$yb+$w+0.8}]}
        if {$strap eq "l"} {rect li [expr {$x+0.1}] [expr {$yb+$w}] [expr {$x1-0.1}] [expr {$yb+$w+0.8}]}
        set yb [expr {$yb+$w+0.8}]
        incr i
      }
      return [list [expr {$x1+$lmax+$hd}] [expr {$yb}] $y [expr {$yb}]]
    }
    mim {
      # A MIM cap: top plate by a metal-4 tab and via3/via2 to a stub above the plate,
      # bottom plate by a metal-3 tab and via2 at its left.
      lassign [dict get $::pas [lindex $el 1]] - w l p m
      lassign [mimcap [expr {$x+1.2}] $y $w $l] xr yt bb strip
      lassign $bb mx1 my1 mx2 my2
      set xm [expr {($mx1+$mx2)/2}]
      rect m4 [expr {$xm-0.3}] [expr {$my2-1}] [expr {$xm+0.3}] [expr {$yt+1.8}]
      v3 $xm [expr {$yt+1.6}]
      rect m3 $xm [expr {$yt+1.44}] [expr {$xm+0.8}] [expr {$yt+1.76}]
      v2 [expr {$xm+0.8}] [expr {$yt+1.6}]
      stub [net $inst $p] [expr {$xm+0.8}] [expr {$yt+1.6}]
      # Its metal 4, plates and the bottom plate's via3 strip (beyond the kit's fixed
      # bounding box) are a keep-out for the local spines.
      lappend ::keepout [list $x $y [expr {max($xr,[lindex $strip 2])}] [expr {$yt+2.0}]]
      rect m3 $x [expr {$y+0.5}] [expr {$mx1+0.5}] [expr {$y+1.1}]
      v2 [expr {$x+0.3}] [expr {$y+0.8}]; stub [net $inst $m] [expr {$x+0.3}] [expr {$y+0.8}]
      return [list $xr [expr {$yt+2.0}] $y $yt]
    }
  }
}

# A MIM unit from the kit with its lower left at (x, y): returns its right and top, the
# box of its capacitor layer and that of its bottom plate's contact strip (right).
proc mimcap {x y w l} {
  global ninst
  incr ninst
  bx $x $y $x $y
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 d$ninst w $w l $l wmax 32 lmax 32 nx 1 ny 1
  set d [magparse d$ninst]
  lassign [dict get $d offset] dx dy
  lassign [dict get $d bbox] a b c e
  set out [list [expr {$c+$dx}] [expr {$e+$dy}]]
  foreach k {mimcap via3} {
    lassign [union [dict get $d $k]] a b c e
    lappend out [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$e+$dy}]]
  }
  return $out
}

# Lay the channel above a row: one track per net, stubs up to it. Records tracks.
proc quiet {n} {return [expr {[regexp {^X\d+_(.*)$} $n -> b] && $b in $::quiet}]}
proc channel {y0} {
  set nets {}
  foreach s $::stubs {lassign $s n x y; dict lappend xs $n $x; if {$n ni $nets} {lappend nets $n}}
  # Quiet nets last (top of the channel), each with QGAP to its neighbours.
  set lo {}; set hi {}
  foreach n [lsort $nets] {if {[quiet $n]} {lappend hi $n} else {lappend lo $n}}
  set y $y0
  foreach n [concat $lo $hi] {
    if {[quiet $n]} {set y [expr {$y+$::QGAP-0.4}]}
    set w [wid $n]; set yc [expr {$y+$w/2}]
    foreach s $::stubs {
      lassign $s sn x ys
      if {$sn ne $n} continue
      rect m2 [expr {$x-0.14}] $ys [expr {$x+0.14}] $yc
      v2 $x $yc
    }
    lappend ::tracks [list $n $yc $w [tcl::mathfunc::min {*}[dict get $xs $n]] [tcl::mathfunc::max {*}[dict get $xs $n]]]
    set y [expr {$y+$w+0.4}]
  }
  set ::stubs {}
  return $y
}

# Draw one row of elements at y. Rows in p-substrate get a VSS tap column before each
# element (so every device of a row has the same neighbour on its left); n-well rows
# are covered by one n-well at VDD with taps.
proc row {kind els y inst} {
  set x 0.0; set top $y; set taps {}; set walls {}
  set y1 1e9; set y2 -1e9
  set xs [expr {$kind eq "iso" ? 2.0 : 1.5}]
  set x $xs
  foreach el $els {
    if {$kind ne "iso" && [lindex $el 0] ni {nw mim}} {lappend taps $x; set x [expr {$x+1.6}]}
    if {$kind eq "iso" && $x > $xs} {set x [expr {$x+1.0}]}
    # Separate n-well islands from other wells by more than the n-well spacing.
    if {[lindex $el 0] in {nw mim} && $x > $xs} {set x [expr {$x+1.5}]}
    set r [element $x $y $el $inst]
    set xl $x
    set x [expr {[lindex $r 0]+($kind eq "iso" ? 1.5 : 1.0)}]
    if {[lindex $el 0] eq "nw"} {set x [expr {$x+1.5}]}
    if {$kind eq "iso" && $xl > $xs} {
      # An n-well wall between two isolated p-well islands.
      lappend walls [expr {$xl-1.5}]
    }
    set top [expr {max($top,[lindex $r 1])}]
    if {[lindex $el 0] ni {res mim nw}} {set y1 [expr {min($y1,[lindex $r 2])}]; set y2 [expr {max($y2,[lindex $r 3])}]}
  }
  if {$y1 > $y2} {set y1 [expr {$y+0.5}]; set y2 [expr {$y+1.5}]}
  foreach xt $taps {tap [expr {$xt+0.3}] $y1 $y2 [expr {$kind eq "p" ? "n" : "p"}] [expr {$kind eq "p" ? "VDD" : "VSS"}]}
  if {$kind in {n p}} {
    # A tap strip under the whole row keeps every diffusion within the latch-up
    # distance of a tap, also along the long multi-finger devices.
    set yt [expr {$y-0.8}]
    bx 0.8 [expr {$yt-0.085}] [expr {$x-1.0}] [expr {$yt+0.085}]
    if {$kind eq "n"} {sky130::subconn_draw} else {
      paint nsc
      rect li 0.72 [expr {$yt-0.085}] [expr {$x-0.92}] [expr {$yt+0.085}]
      rect nsd 0.68 [expr {$yt-0.085}] [expr {$x-0.88}] [expr {$yt+0.085}]
    }
    bx 0.8 [expr {$yt-0.085}] [expr {$x-1.0}] [expr {$yt+0.085}]
    sky130::mcon_draw horz
    v1 0.95 $yt; stub [expr {$kind eq "p" ? "VDD" : "VSS"}] 0.95 $yt
  }
  if {$kind eq "p"} {rect nwell 0.3 [expr {$y-1.4}] [expr {$x-0.5}] [expr {$top+0.3}]}
  if {$kind eq "iso"} {
    # Deep n-well from the kit (n-well ring with its taps), walls between islands,
    # and the ring tied to VDD from its top edge.
    set dx1 0.0; set dy1 [expr {$y-1.5}]; set dx2 [expr {$x+0.5}]; set dy2 [expr {$top+1.5}]
    bx $dx1 $dy1 $dx2 $dy2; sky130::deep_nwell_draw
    foreach w $walls {rect nwell [expr {$w-0.5}] $dy1 [expr {$w+0.5}] $dy2}
    set yr [expr {$dy2+0.03}]
    bx 1.0 [expr {$yr-0.085}] 1.6 [expr {$yr+0.085}]; sky130::mcon_draw horz
    v1 1.3 $yr; stub VDD 1.3 $yr
    set top [expr {$dy2+0.4}]
    set x [expr {$dx2+0.4}]
  }
  return [list $x [channel [expr {$top+1.0}]]]
}

# ---------------------------------------------------------------------------------
set bld [file normalize build/layout]
file mkdir $bld
cd $bld
foreach f [glob -nocomplain *.mag *.gds] {file delete $f}
snap internal
load roubiq_core -silent
set ninst 0
set stubs {}; set tracks {}; set keepout {}
foreach {n k w l p m} $passives {dict set pas $n [list $k $w $l $p $m]}

# MIM array at the bottom: 5 x 5 units, the outer ring dummies. Between unit rows runs
# one metal-4 line, Z3 and Z2 in turn, so that the two nets never run side by side;
# each active unit reaches its net in the gap above or below by one tab of the same
# length. Dummies have their top plate on their own bottom plate, both on VSS; all
# bottom plates share one metal-3 sheet.
lassign [dict get $pas CU] - cw cl
set gapy 4.0; set gapx 2.0
set gnet {Z3 Z2 Z3 Z2}
set y 0.0
for {set r 0} {$r < 5} {incr r} {
  set x 0.0
  for {set c 0} {$c < 5} {incr c} {
    lassign [mimcap $x $y $cw $cl] xr yt cap strip
    set unit($r,$c) [list $x $y $xr $yt $cap $strip]
    set x [expr {$xr+$gapx}]
  }
  set y [expr {$yt+$gapy}]
}
set arrx [expr {$x-$gapx}]; set arry [expr {$y-$gapy}]
rect m3 0 0 $arrx $arry
for {set r 0} {$r < 5} {incr r} {
  for {set c 0} {$c < 5} {incr c} {
    lassign $unit($r,$c) x1 y1 x2 y2 cap strip
    lassign $cap mx1 my1 mx2 my2
    set xm [expr {($mx1+$mx2)/2}]
    if {$r == 0 || $r == 4 || $c == 0 || $c == 4} {
      # Dummy: top plate to its bottom plate's contact strip at the right.
      rect m4 [expr {$mx2-1}] [expr {($my1+$my2)/2-1}] [expr {[lindex $strip 2]}] [expr {($my1+$my2)/2+1}]
      continue
    }
    set n [dict get $capnet [lindex $capplan [expr {$r-1}] [expr {$c-1}]]]
    if {[lindex $gnet $r] eq $n} {
      rect m4 [expr {$xm-1}] [expr {$my2-1}] [expr {$xm+1}] [expr {$y2+$gapy/2}]
      set g $r
    } else {
      rect m4 [expr {$xm-1}] [expr {$y1-$gapy/2}] [expr {$xm+1}] [expr {$my1+1}]
      set g [expr {$r-1}]
    }
    if {![info exists gx($g)] || $gx($g) > $xm} {set gx($g) $xm}
  }
}
# Each line runs from its leftmost tab out of the array at its right, and turns to
# metal 3 clear of the plates.
for {set r 0} {$r < 4} {incr r} {
  set yl [expr {[lindex $unit($r,0) 3]+$gapy/2}]
  rect m4 [expr {$gx($r)-1}] [expr {$yl-0.4}] [expr {$arrx+4.0}] [expr {$yl+0.4}]
  v3 [expr {$arrx+3.6}] $yl
  lappend tracks [list [lindex $gnet $r] $yl 0.8 [expr {$arrx+3.4}] [expr {$arrx+3.4}]]
}
# The bottom plates' sheet to VSS, by a metal-3 arm at the right of the middle row,
# clear of the lines and more than the MIM-to-metal-3 spacing from the plates.
set sright [expr {[lindex $unit(2,4) 5 2]+0.1}]
set ym [expr {([lindex $unit(2,4) 1]+[lindex $unit(2,4) 3])/2}]
rect m3 [expr {$sright-1.0}] [expr {$ym-1.0}] [expr {$arrx+3.4}] [expr {$ym+1.0}]
lappend tracks [list VSS $ym 2.0 [expr {$arrx+3.4}] [expr {$arrx+3.4}]]
set y [expr {$arry+6.0}]

# The three cells, X3 nearest the array and X2 next: Z3 (C2) then gets the shorter
# route and Z2 (C1) the longer one, which keeps the wiring on Z2 and Z3 nearer the
# 2:1 of the units. X1 last, beside the input resistor R.
set rowright 0
foreach inst {X3 X2 X1} {
  set pmap [dict get $cells $inst]
  set drop {}
  foreach {outs gs} $copies {
    set built 0
    foreach o $outs {if {[lindex $pmap [lsearch -exact $cellports $o]] ne "-"} {set built 1}}
    if {!$built} {lappend drop {*}$gs}
  }
  foreach rp $rowplan {
    set kind [lindex $rp 0]; set els {}
    foreach el [lrange $rp 1 end] {
      set el [prune $el $drop]
      if {$el ne ""} {lappend els $el}
    }
    lassign [row $kind $els $y $inst] xr y
    set rowright [expr {max($rowright,$xr)}]
    set y [expr {$y+2.0}]
  }
  set y [expr {$y+4.0}]
}
# The input resistor R between its dummies, next to X1's input pair.
lassign [row n {{res R}} $y TOP] xr y
set rowright [expr {max($rowright,$xr)}]

# Spines: a net with tracks in more than one place, or a port or probed net, gets a
# vertical metal-4 spine right of all rows; spines share a column where their heights
# do not overlap (left-edge packing, wide nets first).
set x0 [expr {max($rowright,$arrx+6.0)+2.0}]
set nets {}
foreach t $tracks {lassign $t n yc w a b; dict lappend ty $n $yc; if {$n ni $nets} {lappend nets $n}}
set need {}
foreach n $nets {
  if {[llength [dict get $ty $n]] > 1 || $n in $ports || $n in $inner} {lappend need $n}
}
set order {}
foreach n $need {lappend order [list $n [tcl::mathfunc::min {*}[dict get $ty $n]] [tcl::mathfunc::max {*}[dict get $ty $n]] [wid $n]]}
set order [lsort -real -index 1 $order]

# Local spines: a net used in several rows of one cell only (X<i>_...) runs on a
# metal-4 spine among its own pins, not out to the column right of all rows: the spine
# sits where its tracks need the least lengthening, clear of the cell's MIM caps, at
# least one pitch from every local spine beside it and preferably 3 um (each um of
# spine alongside another costs about as much as half a um of track). Quiet nets and
# the tallest spines choose first.
set loc {}
foreach o $order {
  lassign $o n lo hi
  if {[regexp {^X\d+_} $n]} {lappend loc [list $n [expr {[quiet $n] ? 1e6 : $hi-$lo}]]}
}
set placed {}
foreach o [lsort -real -decreasing -index 1 $loc] {
  set n [lindex $o 0]
  set ts {}; set xa 1e9; set xb -1e9
  foreach t $tracks {
    lassign $t tn yc w a b
    if {$tn eq $n} {lappend ts [list $a $b]; set xa [expr {min($xa,$a)}]; set xb [expr {max($xb,$b)}]}
  }
  set lo [expr {[tcl::mathfunc::min {*}[dict get $ty $n]]-1.0}]
  set hi [expr {[tcl::mathfunc::max {*}[dict get $ty $n]]+1.0}]
  set near {}
  foreach p $placed {
    lassign $p px plo phi
    set ov [expr {min($hi,$phi)-max($lo,$plo)}]
    if {$ov > 0} {lappend near [list $px $ov]}
  }
  set best {}; set bcost 1e18
  for {set xs [expr {$xa-2.0}]} {$xs <= $xb+2.0} {set xs [expr {$xs+0.2}]} {
    set ok 1
    foreach k $keepout {
      lassign $k k1 k2 k3 k4
      if {$xs > $k1-1.0 && $xs < $k3+1.0 && $hi > $k2-1.0 && $lo < $k4+1.0} {set ok 0; break}
    }
    if {!$ok} continue
    set c 0.0
    foreach ab $ts {lassign $ab a b; set c [expr {$c+max(0,$a-$xs)+max(0,$xs-$b)}]}
    foreach p $near {
      lassign $p px ov
      set d [expr {abs($xs-$px)}]
      if {$d < $PITCH} {set ok 0; break}
      if {$d < 3.0} {set c [expr {$c+0.5*$ov*(3.0-$d)/3.0}]}
    }
    if {$ok && $c < $bcost} {set bcost $c; set best $xs}
  }
  if {$best eq ""} {error "no place for the spine of $n"}
  set best [g $best]
  dict set spx $n $best
  lappend placed [list $best $lo $hi]
}
set cols {}
set xc $x0
foreach wn [dict keys $wide] {
  foreach o $order {if {[lindex $o 0] eq $wn} {dict set spx $wn [expr {$xc+[wid $wn]/2}]; set xc [expr {$xc+[wid $wn]+0.6}]}}
}
# The integrator nodes get columns of their own, 1.6 um apart, so that no other net
# runs beside them along the core. The follower inputs F1..F3 run left of all rows,
# 2.6 um apart: every pin of theirs (MKF, MC, MA2, MS8 and the output cascodes that
# drive them) stands in the left half of its row, and each um of their tracks costs
# current at F (the F track's capacitance against the follower's input impedance).
set xl -1.5
foreach o $order {
  set n [lindex $o 0]
  if {$n in $leftsp} {dict set spx $n [expr {$xl-$TRK/2}]; set xl [expr {$xl-3.0}]; continue}
  if {$n in $inner} {dict set spx $n [expr {$xc+$TRK/2}]; set xc [expr {$xc+2.0}]}
}
foreach o $order {
  lassign $o n lo hi w
  if {[dict exists $spx $n]} continue
  set placed 0
  for {set i 0} {$i < [llength $cols]} {incr i} {
    if {[lindex $cols $i] < $lo - 1.0} {lset cols $i $hi; set placed 1; break}
  }
  if {!$placed} {lappend cols $hi; set i [expr {[llength $cols]-1}]}
  dict set spx $n [expr {$xc+$PITCH*$i+$TRK/2}]
}
set xend [expr {$xc+$PITCH*[llength $cols]+1.0}]
foreach t $tracks {
  lassign $t n yc w a b
  set hw [expr {$w/2}]
  if {[dict exists $spx $n]} {
    set xs [dict get $spx $n]
    rect m3 [expr {min($a-0.5,$xs-0.25)}] [expr {$yc-$hw}] [expr {max($b+0.5,$xs+0.25)}] [expr {$yc+$hw}]
    v3 $xs $yc
  } else {
    rect m3 [expr {$a-0.5}] [expr {$yc-$hw}] [expr {$b+0.5}] [expr {$yc+$hw}]
  }
}
foreach o $order {
  lassign $o n lo hi w
  set xs [dict get $spx $n]; set hw [expr {$w/2}]
  rect m4 [expr {$xs-$hw}] [expr {$lo-0.5}] [expr {$xs+$hw}] [expr {$hi+0.5}]
}

# Labels: ports in the schematic's order, then the probed inner nets, on their spines.
set i 0
foreach n [concat $ports $inner] {
  set xs [dict get $spx $n]; set hw [expr {[wid $n]/2}]
  set yl [lindex [lsort -real [dict get $ty $n]] end]
  bx [expr {$xs-$hw}] [expr {$yl-0.2}] [expr {$xs+$hw}] [expr {$yl+0.2}]
  label $n c metal4
  if {$n in $ports} {incr i; port make $i}
}
foreach inst [dict keys $cells] {
  foreach p $probes {
    set n ${inst}_$p
    foreach t $tracks {
      lassign $t tn yc w a b
      if {$tn eq $n} {bx $a [expr {$yc-0.2}] [expr {$a+0.4}] [expr {$yc+0.2}]; label $n c metal3; break}
    }
  }
}

select top cell
puts "roubiq_core: [g [expr {$xend}]] x [g $y] um"
save roubiq_core
gds write roubiq_core.gds
quit -noprompt
