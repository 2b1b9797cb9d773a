# Layout of the first stage: cfcs_network and cfcs_stage1

![cfcs_stage1](figures/cfcs_stage1.png)

The network (left: its rows and the capacitor array) and the opamp (right), drawn from designs/stage1.toml by
`make picture` (doc/figures/stage1_layout.py). The circuits are in gurpa/circuits/network.py, and the GDS writers
are gurpa/layout/network_gds.py and gurpa/layout/stage_gds.py. `make layout` writes both cells with the array and
the opamp, and cfcs_stage1.gds holds all four.

| cell | size (um) | area (um2) |
|---|---|---|
| cfcs_network | 171.58 x 106.09 | 18,203 |
| cfcs_stage1 | 284.95 x 107.03 | 30,498 |

## cfcs_network

### Rows

The switches, gates and drivers are drawn by the opamp's row code (gurpa/layout/opamp_gds.py): one PCell per
device, the rows stacked from y = 0 and mirrored about x = 0, a tap strip and end dummies in every row, one NWell
per run of PMOS rows. The network's row table and mirror seeds sit next to its circuit (ROWS and SEED in
gurpa/circuits/network.py). A row names roles or element names as shell patterns, takes the matching devices of
its own kind, and each device goes to the first row that names it. Unlike the opamp's, the network's mirror pairs
are not split into halves: the seeds VSP/VSN, TOPP/TOPN, VOUTP/VOUTN, C1BP/C1BN and C2BP/C2BN put every P-side
plate switch left of the axis and its N-side twin right of it, and each plate's wiring stays on its own side.

| row | kind | devices | width (um) |
|---|---|---|---|
| feedback_n | N | s_fb NMOS | 60.42 |
| reference_n | N | s_refn, s_in NMOS | 53.58 |
| feedback_1p | P | s_fb PMOS of C1P and C1N | 63.46 |
| feedback_2p | P | s_fb PMOS of C2P and C2N | 63.46 |
| reference_1p | P | s_refp of C1P and C1N | 60.34 |
| reference_2p | P | s_refp of C2P and C2N | 60.34 |
| input_p | P | s_in PMOS, the PHI1 and PHI1E drivers' PMOS | 38.12 |
| gates_n | N | XNOR, NAND gates | 60.30 |
| drivers_n | N | the PHI2 drivers | 59.72 |
| control_n | N | the PHI1 and PHI1E drivers | 18.82 |
| gates_p | P | XNOR, NAND gates | 59.05 |
| drivers_p | P | the reference drivers | 45.24 |
| control_p | P | the feedback drivers | 35.58 |

The widths are device extents with the end dummies, for the design of this commit. The two top-plate gates, an
NMOS and a PMOS each, are not in the table: they stand beside the array (BESIDE in gurpa/circuits/network.py),
below. The switch rows come
first, because the array's bottom-plate buses lie at the bottom of the array; the PHI1 plate switches, which have a
whole phase to settle, are the furthest of them. A PMOS row with an NMOS row above it needs no extra gap: the NWell
ends 0.3 um below the NMOS row's tap, which lies outside its ThickGateOx.

The nets that carry the array's charge are wider than the 0.3 um tracks: the bottom plates and the references
1 um, the outputs 2 um, their spines as wide, and every crossing of theirs holds an array of Via3 instead of one.

### Array and its wiring

The array stands right of the top-plate gates, 1.5 um from their NMOS's taps. Its height is the lowest at which each
bottom-plate bus (Metal3, at the array's lower left) lies inside its plate's spine, and each plate joins its bus on
a 1 um Metal5 strap from the spine to the bus's left end, with via arrays at both ends. The buses then lie 5 to 10
um above the cell's bottom, and a PHI2 switch is at most 40 um of spine from its bus (reference_2p); the spines go
on to the s_in PMOS in input_p, 50 um up.

### Top-plate switches and summing nodes

A summing node must meet no net that switches between the sampling instant (PHI1E falling) and the read: what
such a net couples into it is charge that the stage amplifies. In the rows it could not avoid them. TOPN ran on a
Metal3 track of reference_n's channel beside KR1H and under a dozen Metal4 spines, and KR1H, which rises 3.3 V in
PHI2 when d = 1 and s = 0, put about 10 fC into it: the extracted stage read +9.4 mV on p098_s0 against a row
limit of 0.5 mV.

So the two top-plate switches stand outside the rows, in a column between the rows' wells and the array, each
level with its bus: TOPN's with the TOPN bus under the array, TOPP's with the TOPP bus over it. Each is a
transmission gate, s_top_n (4 fingers, K1E) and s_top_p (2 fingers, K1EB) side by side with their fingers equally
long (4.22 um), the PMOS on the rows' side. Each device has its own gate bar and ThickGateOx as the rows draw it,
the two oxides 1.2 um apart. The NMOS's tap strip is tied to the array's guard ring on Metal1; the PMOS stands in
an NWell of its own with an ntap strip under it, the well 0.4 um from the NMOS's tap (NW.f 0.24 um) and the tap's
nBuLay 1.16 um from it (NBL.f 0.5 um). Gates and sources leave towards the rows: both devices' sources on one VCMI
track over them, the gates on a K1E track and a K1EB track above it. The drains leave the other way, on one Metal2
bar under both devices and one stack from Metal2 to TopMetal2 over the NMOS's drains, and a 2 um TopMetal2 wire
takes them over the guard ring and the left dummy column to the bus's left end. A summing node therefore has no
Metal3 or Metal4 but that stack's pads, and no net but VSS comes within 2 um of its Metal2 and above outside the
array: the PMOS's tap is VDD on Metal1 only.

The TOPP gate is the TOPN one turned upside down, wells and runs included, so that both face control_n, where the
drivers of K1E and K1EB are, and neither gate line passes a drain. Four Metal4 runs join the two gates left of the
PMOS: K1EB, K1E, VCMI and, outermost, VDD. K1E and K1EB leave control_n on tracks out to their runs, and VDD leaves
gates_p the same way; the PMOS's tap reaches the VDD run on Metal1 and a stack to Metal4. VCMI, which has no device
left in the rows, is labelled on the TOPN gate's track.

K1E and K1EB, the only switching nets of the network beside a summing node, couple into TOPP and TOPN alike. The
extracted cfcs_stage1 with the NMOS alone (before) and with the gate (after), fF:

| net | TOPP before | TOPN before | TOPP after | TOPN after |
|---|---|---|---|---|
| K1E | 0.454 | 0.454 | 0.456 | 0.456 |
| K1EB | - | - | 0.190 | 0.190 |
| other control and logic nets of the network | 0 | 0 | 0 | 0 |
| PHI1 | 0.003 | 0.044 | 0.003 | 0.044 |
| opamp's PHI1B | 0.050 | 0.082 | 0.050 | 0.082 |
| VCMI | 0.997 | 0.997 | 1.473 | 1.473 |
| VDD | 3.369 | 0.070 | 3.610 | 0.213 |
| VSS | 40.890 | 31.848 | 41.133 | 32.159 |

K1EB has half of K1E's gate bar beside the drain strips' ends, two fingers against four, and couples 0.19 fF. The
PMOS's sources add 0.48 fF of VCMI to each node. PHI1 and PHI1B couple mostly inside the opamp: cfcs_opamp alone
has 0.032 and 0.056 fF on VINP (TOPN), 0.003 and 0.050 fF on VINN (TOPP).

Both summing nodes leave the network straight from their buses' right ends, on TopMetal2 at the right edge, where
they are labelled.

VDD, VSS, VOUTP, VOUTN and PHI1 take tracks on the top row's channel, above the array, out to the right edge,
where they are labelled on Metal3. The array's guard ring joins the VSS track by a Metal1 tie and two
Metal1-Metal3 stacks. The other ports are labelled on their lowest track.

## cfcs_stage1

The network is placed at the origin and the opamp 5 um right of it, raised until its top VDD track lies on the
network's VDD track. The stage draws only wires and labels of its own. A via stack onto one of the opamp's tracks
goes where its pads keep their space to every shape already there, so the opamp is reached at points clear of its
Metal4 spines and of Metal5, and the opamp's GDS is the one that cfcs_opamp.gds holds.

- Summing nodes: two 2 um TopMetal2 lanes across the gap and over the opamp, TOPN's below TOPP's, both below the
  outputs' Metal4 in the gap. Both come down the array's right dummy column, whose TopMetal1 is a VSS plate, TOPP
  from its port above the lanes and TOPN from its port below them. Each lane ends in a riser to a stack on its
  input track, TOPP's on VINN and TOPN's on VINP, at mirrored places about the opamp's axis (3.3 um either side,
  the middle of the nearest places that keep the stacks' space to the opamp's spines).
- Under the lanes and risers lies a VSS plane of TopMetal1, from the dummy column's plate to 1 um beyond the lanes
  and 5 um beyond the risers' outer sides, where it covers the PHI1 and PHI1B spines; it stops the TopMetal1 space
  short of each stack's pad, so a riser's last 2.6 um and its stack are bare.
- Lane height: TOPN's wire only rises and is as long at every height, while TOPP's shortens as its lane rises.
  The lanes are placed where the two are nearest in length (`summing_length` in gurpa/layout/stage_gds.py), which
  makes them equal within the 50 nm search step. The height must also let the plane keep its space to the opamp's
  MIM plates, and TOPN's lane lies 0.4 um above the lowest such height.
- TOPN's dead end: a 38 um TopMetal2 stub from TOPN's lane down the empty gap between the cells. It is a balancing
  capacitance and nothing else. cfcs_opamp alone holds 1.29 fF more on VINN (TOPP) than on VINP, most of it from
  VINN's track beside A2's, an asymmetry of the opamp's router. The stub is as long as it had to be for the
  extracted stage to read the two summing nodes equal (run bal-2).
- Outputs and PHI1: Metal3 from the network's port into the gap, 1 um of Metal4 down the gap and Metal5 onto the
  opamp's track nearest the gap (the sink row's output tracks, with three cuts at each level; PHI1 on its pcas
  track). A Metal5 riser joins each sense track to its output's track, so the opamp senses its outputs where it
  drives them.
- Supplies: two 3 um TopMetal2 straps over both cells, VDD along the VDD tracks at the top and VSS along the
  bottom. Stacks tie the VDD strap to both cells' VDD tracks every 10 um where there is room, and the VSS strap to
  the network's bottom VSS track. Two TopMetal2 risers, right of the summing nodes' lanes, take the VSS strap up
  to the opamp's lowest VSS track.
- The VDD strap steps up over TOPP's wire, so that it lies as far from TOPP's TopMetal2 as the VSS strap from
  TOPN's (11.63 um), and has no ties there. At the track's level it ran 4.56 um above TOPP's bus and gave TOPP
  3.2 fF of VDD that TOPN had no counterpart for. The step grows the stage by 0.37 um in height.
- Ports: VDD and VSS on the straps; the others on copies of the network's and the opamp's Metal3 pins.

## Checks and figures

signoff drc, lvs and pex pass on all four cells (`signoff run signoff/cfcs_stage1.toml --only drc,lvs,pex`), and
so do `make check-layout` and `make check-antenna`. tests/test_layout_network.py holds the ports, the boxes, the
plates' sides, the grid and a second build byte for byte, and what the summing nodes' wiring guarantees: no net but
the supplies within 2 um of them beside the array, the TOPP gate (both devices, their wells and the runs) the
mirror image of the TOPN one, every lane on the VSS plane but the risers' last 2.6 um, the stage's TopMetal2 of
both summing nodes equal in area within 1 um2 (0.5 um of wire) once TOPN's dead end is left out, and the supply
straps as far from TOPP and TOPN over the network. tests/test_layout.py holds the array's top-plate wiring of
TOPN to be that of TOPP turned by 180 degrees about the array's centre.

The extracted wiring capacitance of the summing nodes (pex, Magic, wires only, every C element on the net), fF,
for commit 685b88f (run bal-0) and as drawn now (run bal-3):

| net | cfcs_caparray | cfcs_network | cfcs_stage1 | cfcs_opamp's input alone |
|---|---|---|---|---|
| TOPP, bal-0 | 70.36 | | 106.38 | 12.88 (VINN) |
| TOPN, bal-0 | 61.28 | | 93.68 | 11.60 (VINP) |
| TOPP, bal-3 | 70.37 | 76.81 | 106.09 | 12.88 (VINN) |
| TOPN, bal-3 | 70.55 | 76.95 | 106.11 | 11.60 (VINP) |

In bal-0 the array alone gave TOPP 9.1 fF more than TOPN, because both its edge columns were of side P and faced
the dummies, and the stage added 3.6 fF more, 3.2 fF of it from the VDD strap over TOPP's bus. Now the array
reads 0.25 % apart, the network 0.17 % and the stage 0.02 %. The stage, with the opamp's inputs, adds 29.3 fF
to TOPP and 29.2 fF to TOPN, TOPN's dead end included.

Couplings of the summing nodes in the extracted cfcs_stage1, fF:

| net | TOPP bal-0 | TOPN bal-0 | TOPP bal-3 | TOPN bal-3 |
|---|---|---|---|---|
| VSS | 41.133 | 32.159 | 38.402 | 39.858 |
| VDD | 3.610 | 0.213 | 0.373 | 0.213 |
| the other summing node | 24.629 | 24.629 | 29.809 | 29.809 |
| C1BP | 12.794 | 1.189 | 12.773 | 1.437 |
| C2BP | 12.802 | 1.163 | 12.773 | 1.413 |
| C1BN | 1.009 | 13.348 | 1.282 | 12.889 |
| C2BN | 1.009 | 13.342 | 1.271 | 12.873 |
| VCMI | 1.473 | 1.473 | 1.473 | 1.473 |
| K1E | 0.456 | 0.456 | 0.456 | 0.456 |
| K1EB | 0.190 | 0.190 | 0.190 | 0.190 |
| PHI1 | 0.003 | 0.044 | 0.003 | 0.044 |
| VOUTP | 0.116 | 0.045 | 0.116 | 0.043 |
| VOUTN | 0.086 | 0.048 | 0.088 | 0.047 |
| opamp's A1 | 0.181 | 2.392 | 0.181 | 2.392 |
| opamp's A2 | 4.638 | 0.392 | 4.638 | 0.392 |
| opamp's TAIL | 1.591 | 1.897 | 1.594 | 1.897 |
| opamp's PHI1B | 0.050 | 0.082 | 0.050 | 0.082 |

The array's columns of opposite sides now meet at five edges against four, and the two summing nodes couple 5.2 fF
more to each other. What is left apart:

- A summing node to its own bottom plates: TOPN holds 0.09 fF (0.7 %) more than TOPP in the array alone, because
  every Metal4 wire runs down under the bottom dummy row and TOPN's bus to the Metal3 buses, while at the top the
  wires end in the last active row (run wire-2, doc/caparray.md).
- A summing node to the other side's bottom plates: 1.44 and 1.41 fF (TOPN to C1BP and C2BP) against 1.28 and
  1.27 fF (TOPP to C1BN and C2BN). The array alone gives 1.35 and 1.36 against 1.26 and 1.24 fF, with all four
  buses and the wires' lower ends under TOPN's side. The network and the stage add 0.06 to 0.09 fF to TOPN and
  0.02 to 0.04 fF to TOPP.
- TOPP to A2 against TOPN to A1, 4.64 against 2.39 fF, and TAIL, 1.59 against 1.90 fF: cfcs_opamp alone has 4.47
  against 2.27 and 1.47 against 1.81, from VINN's track running beside A2's. TOPN's dead end makes up the sum, not
  the nets.
- Of PHI1's 0.044 fF on TOPN, 0.032 fF is the opamp's own (VINP to PHI1 in cfcs_opamp alone, against 0.003 on
  VINN).

The settle bench on the extracted stage, short form, at tt (`signoff sim signoff/cfcs_stage1.toml settle --corner
tt`), error against the ideal residue, with the switches in the rows (before) and their NMOS alone beside the array
(after):

| conversion | before (uV) | after (uV) | after (%) |
|---|---|---|---|
| p098_s0_opposite | +9405 | -11 | 0.0006 |
| n098_s1_opposite | +113 | +295 | 0.0148 |
| n002_s0_opposite | -193 | -81 | 0.0040 |
| p002_s1_opposite | -79 | +199 | 0.0099 |
| p005_s0_opposite | -204 | -113 | 0.0056 |

The worst was then 0.0148 %, inside the settle row's 0.025 %; the figures of the stage as drawn now, with the
transmission gates, are in doc/stage1.md (run bal-3). Fitted as an offset and a gain error, the four
conversions that KR1H did not spoil went from -87 uV and -1.1e-4 to +81 uV and -1.7e-4. Both moves are wiring
that used to mask the rest: K1E's imbalance (0.083 fF, about 0.27 mV at the output) pulled the offset down, and the
couplings of each summing node to the other side's output (0.37 and 0.14 fF, against 0.12 and 0.28 fF to its own)
added about 0.07 fF of negative feedback capacitance, which is 7e-5 of gain.

The opamp's outputs inside the opamp run on its 0.3 um Metal4 spines with single vias, and single vias join its
tracks; the stage reaches them on the sink row, where both output devices meet. signoff's pex extracts no wire
resistance (parasitics "c"), so none of these resistances reaches the benches.
