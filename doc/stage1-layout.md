# Layout of the first stage: cfcs_network and cfcs_stage1

![cfcs_stage1](figures/cfcs_stage1.png)

The network (left: its rows and the capacitor array) and the opamp (right), drawn from designs/stage1.toml by
`make picture` (doc/figures/stage1_layout.py). The circuits are in gurpa/circuits/network.py, and the GDS writers
are gurpa/layout/network_gds.py and gurpa/layout/stage_gds.py. `make layout` writes both cells with the array and
the opamp, and cfcs_stage1.gds holds all four.

| cell | size (um) | area (um2) |
|---|---|---|
| cfcs_network | 158.88 x 107.89 | 17,142 |
| cfcs_stage1 | 272.25 x 108.21 | 29,460 |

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
| reference_n | N | s_refn, s_in NMOS, the TOPN top-plate switch | 58.51 |
| feedback_1p | P | s_fb PMOS of C1P and C1N | 63.46 |
| feedback_2p | P | s_fb PMOS of C2P and C2N | 63.46 |
| reference_1p | P | s_refp of C1P and C1N | 60.34 |
| reference_2p | P | s_refp of C2P and C2N | 60.34 |
| input_p | P | s_in PMOS, the PHI1 and PHI1E drivers' PMOS | 38.12 |
| gates_n | N | XNOR, NAND gates | 60.30 |
| drivers_n | N | the PHI2 drivers | 59.72 |
| control_n | N | the PHI1 and PHI1E drivers, the TOPP top-plate switch | 23.75 |
| gates_p | P | XNOR, NAND gates | 59.05 |
| drivers_p | P | the reference drivers | 45.24 |
| control_p | P | the feedback drivers | 35.58 |

The widths are device extents with the end dummies, for the design of this commit. The switch rows come first,
because the array's bottom-plate buses lie at the bottom of the array; the PHI1 plate switches, which have a whole
phase to settle, are the furthest of them. A PMOS row with an NMOS row above it needs no extra gap: the NWell
ends 0.3 um below the NMOS row's tap, which lies outside its ThickGateOx.

The nets that carry the array's charge are wider than the 0.3 um tracks: the bottom plates and the references
1 um, the outputs 2 um, their spines as wide, and every crossing of theirs holds an array of Via3 instead of one.

### Array and its wiring

The array stands 3 um right of the rows' wells. Its height is the lowest at which each bottom-plate bus (Metal3,
at the array's lower left) lies inside its plate's spine, and each plate joins its bus on a 1 um Metal5 strap from
the spine to the bus's left end, with via arrays at both ends. The buses then lie 5 to 10 um above the cell's
bottom, and a PHI2 switch is at most 40 um of spine from its bus (reference_2p); the spines go on to the s_in
PMOS in input_p, 50 um up.

The top-plate switches sit near their buses: the TOPN switch in reference_n, level with the TOPN bus under the
array, and the TOPP switch in control_n, 13 um under the TOPP bus. Each summing node's track runs into the gap
between rows and array, rises there on a Metal3-TopMetal2 stack and reaches the array's TopMetal2 bus on a 2 um
TopMetal2 wire. The buses go on to the cell's right edge on TopMetal2, where TOPP and TOPN are labelled.

VDD, VSS, VOUTP, VOUTN and PHI1 take tracks on the top row's channel, above the array, out to the right edge,
where they are labelled on Metal3. The array's guard ring joins the VSS track by a Metal1 tie and two
Metal1-Metal3 stacks. The other ports are labelled on their lowest track.

## cfcs_stage1

The network is placed at the origin and the opamp 5 um right of it, raised until its top VDD track lies on the
network's VDD track. The stage draws only wires and labels of its own. A via stack onto one of the opamp's tracks
goes where its pads keep their space to every shape already there, so the opamp is reached at points clear of its
Metal4 spines and of Metal5, and the opamp's GDS is the one that cfcs_opamp.gds holds.

- Summing nodes: a Metal3-TopMetal2 stack on each input track, the pair nearest the gap whose pads keep the
  TopMetal2 space, and a 2 um TopMetal2 wire from each of the network's ports: TOPN into VINP from below,
  TOPP into VINN from above.
- Outputs and PHI1: Metal3 from the network's port into the gap, 1 um of Metal4 down the gap and Metal5 onto the
  opamp's track nearest the gap (the sink row's output tracks, with three cuts at each level; PHI1 on its pcas
  track). A Metal5 riser joins each sense track to its output's track, so the opamp senses its outputs where it
  drives them.
- Supplies: two 3 um TopMetal2 straps over both cells, VDD along the VDD tracks at the top and VSS along the
  bottom. Stacks tie the VDD strap to both cells' VDD tracks every 10 um where there is room, and the VSS strap to
  the network's bottom VSS track; two TopMetal2 risers take the VSS strap up to the opamp's lowest VSS track.
- Ports: VDD and VSS on the straps; the others on copies of the network's and the opamp's Metal3 pins.

## Checks and figures

signoff drc, lvs and pex pass on all four cells (`signoff run signoff/cfcs_stage1.toml --only drc,lvs,pex`), and
so does `make check-antenna`. tests/test_layout_network.py holds the ports, the boxes, the plates' sides, the grid
and a second build byte for byte.

The extracted wiring capacitance of the summing nodes (pex, Magic, wires only), fF:

| net | cfcs_caparray | cfcs_network | cfcs_stage1 | cfcs_opamp's input alone |
|---|---|---|---|---|
| TOPP | 70.4 | 82.2 | 103.1 | 12.9 (VINN) |
| TOPN | 61.3 | 76.6 | 97.8 | 11.6 (VINP) |

The stage's own wires add about 8 fF to TOPP and 10 fF to TOPN; the network's switches and TopMetal2 add 12 and
15 fF to the array's. The array's own buses make most of the difference between the two sides (TOPP's bus runs over
the top dummy row, TOPN's over the bottom one).

The opamp's outputs inside the opamp run on its 0.3 um Metal4 spines with single vias, and single vias join its
tracks; the stage reaches them on the sink row, where both output devices meet. signoff's pex extracts no wire
resistance (parasitics "c"), so none of these resistances reaches the benches.
