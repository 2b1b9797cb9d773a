# The capacitor array: cfcs_caparray

The array holds C1 and C2 of each side as cap_cmim units, with one ring of dummy units round them. The top plates
of C1 and C2 of one side share that side's summing node. The bottom plates are the switched nodes, driven for
bottom-plate sampling. Both plates of every dummy are tied to VSS. The unit size and the counts come from the
design file's [caparray] table.

The circuit (ports, nets and unit placement) is gurpa/circuits/caparray.py. The SPICE writer
gurpa/netlist/caparray_spice.py and the GDS writer gurpa/layout/caparray_gds.py both read it, and the drawing rules
are in gurpa/geometry/caparray.py, which the sizer's area model reads too.

## Ports

The ports are listed in their order on the `.subckt` line.

| Port | Function |
|---|---|
| TOPP | summing node of the P side (top plates of C1P and C2P) |
| C1BP | bottom plate of C1P |
| C2BP | bottom plate of C2P |
| TOPN | summing node of the N side (top plates of C1N and C2N) |
| C1BN | bottom plate of C1N |
| C2BN | bottom plate of C2N |
| VSS | dummy plates and guard ring |

## Nets

A cap_cmim's top plate is its first terminal.

| Capacitor | Top plate | Bottom plate |
|---|---|---|
| C1P | TOPP | C1BP |
| C2P | TOPP | C2BP |
| C1N | TOPN | C1BN |
| C2N | TOPN | C2BN |
| dummy (D) | VSS | VSS |

## Unit placement

Positions are given as (row, column), with row 0 at the bottom. The active units fill rows 0 to R-1 and columns
0 to C-1, and the dummy ring takes row -1, row R, column -1 and column C.

Each active column carries one side. The left half holds the pattern P N N P, repeated over its first quarter
and mirrored into its second. In the first quarter, the columns of each side are walked as a serpentine, every
other column from the top down, and error diffusion spreads the C1 units evenly through the C2 units. The unit at
(R-1-r, H-1-c), H being C/2, holds the same capacitor as the unit at (r, c), so each capacitor's units in the left
half are centred on that half. The right half is the point mirror of the left through the array centre with the
sides exchanged: the unit at (R-1-r, C-1-c) holds C1N where (r, c) holds C1P, and so on. Each capacitor therefore
has the array centre as its centroid, and for 8 columns the sides run P N N P | N P P N.

The sides are exchanged in the right half so that each side has one column beside the dummy ring. The right half
used to repeat the left (P N N P | P N N P), and both edge columns were of side P. Their straps faced the dummies'
TopMetal1 on VSS, so TOPP held 70.4 fF of wiring against 61.3 fF on TOPN (run bal-0, section Layout), and the stage's
output common mode reached its differential output (doc/stage1.md, section Figures per corner). With the sides
exchanged, the top-plate wiring of TOPN is that of TOPP turned by 180 degrees about the array centre, strap for
strap (tests/test_layout.py::test_summing_nodes_turned_alike).

The pattern needs C to be a multiple of 8 and C1 and C2 to be multiples of 4 units. `gurpa.design` refuses other
arrays, and the sizer's arrangement takes columns in steps of 8.

## Netlist

The netlist has one instance per drawn unit, named by its capacitor and its position (`XC<cap>_r<row>c<col>`).
Row and column are shifted up by one in the name, so the dummy ring is numbered 0 and no index is negative.

## Layout

The origin of a unit is the lower-left corner of its MIM plate. The units sit on a grid whose pitch is rounded up
to 10 nm, so that unit centres stay on the 5 nm grid.

The bottom plates are drawn on Metal5. Under each active column run two Metal4 wires, the C1 wire and the C2 wire
of that column's side, placed symmetrically about the column's centre line, C1 on the left and C2 on the right in
every column. A Via4 array drops each plate onto its wire, and the wires run down to four Metal3 buses under the
array, in the order C1BP, C2BP, C1BN, C2BN. The plates above shield the wires from the top plates, and both wires
of a column see the same top-plate strap through the row gaps.

The wires also couple to the neighbouring columns' straps, and that sets the wiring order. In the placement
before the sides were exchanged, P N N P | P N N P, mirroring the order in the right half (C1 outside in every P
column) put both centre P columns' C2 wires against each other's TOPP strap, and C2BP gained 22 aF to TOPP over
C1BP. With C1 left and C2 right everywhere, the C1 and C2 wires of each side face the same number of columns of
their own side, and their wiring capacitances are equal within a few aF.

| placement, order | array_ratio P side % | array_ratio N side % | sys_delta_pct at tt, ss_hot, ff_cold, tt_hot % |
|---|---|---|---|
| P N N P \| P N N P, mirrored in the right half | 0.00211, 0.00192, 0.00233, 0.00232 | -0.00038, -0.00026, -0.00040, -0.00040 | 0.00211, 0.00192, 0.00233, 0.00232 |
| P N N P \| P N N P, C1 left, C2 right | 0 at every corner | -0.00038, -0.00026, -0.00040, -0.00040 | 0.00038, 0.00026, 0.00040, 0.00040 |
| P N N P \| N P P N, C1 left, C2 right (drawn) | 0.00058, 0.00052, 0.00058, 0.00058 | 0.00019, 0.00009, 0.00018, 0.00018 | 0.00058, 0.00052, 0.00058, 0.00058 |

The first two rows are from run wire-1 (doc/design_review.rst), the last from run bal-3.
tests/test_layout.py::test_c1_wire_left_of_c2_wire_in_every_column holds the drawn order.

A TopMetal1 strap runs over the top plates of each active column. The P columns rise through a TopVia2 stack to
the TOPP bus on TopMetal2 over the top dummy row, and the N columns reach the TOPN bus over the bottom dummy row.

Wiring capacitance of the summing nodes in the extracted cfcs_caparray (pex, Magic, every C element on the net),
fF, with the right half repeating the left (run bal-0, commit 685b88f) and with the sides exchanged (run bal-3):

| net | TOPP bal-0 | TOPN bal-0 | TOPP bal-3 | TOPN bal-3 |
|---|---|---|---|---|
| total | 70.36 | 61.28 | 70.37 | 70.55 |
| VSS | 24.39 | 13.96 | 19.42 | 19.21 |
| the other summing node | 18.42 | 18.42 | 22.91 | 22.91 |
| own C1 and C2 bottom plates | 12.77, 12.77 | 13.35, 13.34 | 12.77, 12.77 | 12.86, 12.86 |
| the other side's C1 and C2 bottom plates | 1.01, 1.01 | 1.10, 1.11 | 1.26, 1.24 | 1.35, 1.36 |

In bal-0, with each strap extracted as a net of its own, an edge column's strap held 6.3 fF to VSS against 1.4 fF
for an inner column. The 0.7 % left between the couplings to the own bottom plates is the wires' doing: they run
down under the bottom dummy row and TOPN's bus to the buses, while at the top they end in the last active row.
With every wire drawn on up to the top of the top dummy row, an extraction of the array alone (run wire-2) read
12.86 fF on TOPP and 12.89 fF on TOPN. The wires are drawn as before.

A closed TopMetal1 ring over the dummy units joins their top plates. Each dummy plate reaches out of the array
with a Metal5 extension and a TopVia1 row under that ring, so both plates of a dummy are on VSS. In the top and
bottom extensions of the two dummy corner columns, a Metal1-Metal5 via stack (2 x 2 vias) and a Metal1 wire join
the dummies to the guard ring's Metal1. The two bottom wires pass under the Metal3 buses.

A closed p+ guard ring of four ptap1 strips and a closed Metal1 ring encloses everything and is labelled VSS. The
PR boundary (189/4) is the bounding box of every shape. It is set by the pSD of the ptap1 strips, which reaches
0.03 um beyond their Activ, and every other shape lies inside the ring's outer edge.

