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

Each active column carries one side. The pattern P N N P is repeated over the left half of the array and mirrored
into the right half. In the left half, the columns of each side are walked as a serpentine, every other column
from the top down, and error diffusion spreads the C1 units evenly through the C2 units. A unit in the right half
at (R-1-r, C-1-c) is the point mirror of the unit at (r, c) through the array centre and holds the same
capacitor, so the centroid of every capacitor is the array centre.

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

The wires also couple to the neighbouring columns' straps, and that sets the wiring order. The active columns run
P N N P | P N N P. With the order mirrored in the right half (C1 outside in every P column), both centre P
columns' C2 wires faced each other's TOPP strap, and C2BP gained 22 aF to TOPP over C1BP. With C1 left and C2
right everywhere, the C1 and C2 wires of side P face the same set of neighbours, and their wiring capacitances are
equal. Side N reads the same in every order, because each N column has one P and one N neighbour.

| order | array_ratio P side % | array_ratio N side % | sys_delta_pct at tt, ss_hot, ff_cold, tt_hot % |
|---|---|---|---|
| mirrored in the right half (drawn before) | 0.00211, 0.00192, 0.00233, 0.00232 | -0.00038, -0.00026, -0.00040, -0.00040 | 0.00211, 0.00192, 0.00233, 0.00232 |
| C1 left, C2 right (drawn) | 0 at every corner | -0.00038, -0.00026, -0.00040, -0.00040 | 0.00038, 0.00026, 0.00040, 0.00040 |

The figures are from run wire-1 (doc/design_review.rst). The order C2 left, C1 right reads the same as the drawn
one, and tests/test_layout.py::test_c1_wire_left_of_c2_wire_in_every_column holds the drawn order.

A TopMetal1 strap runs over the top plates of each active column. The P columns rise through a TopVia2 stack to
the TOPP bus on TopMetal2 over the top dummy row, and the N columns reach the TOPN bus over the bottom dummy row.

A closed TopMetal1 ring over the dummy units joins their top plates. Each dummy plate reaches out of the array
with a Metal5 extension and a TopVia1 row under that ring, so both plates of a dummy are on VSS. In the top and
bottom extensions of the two dummy corner columns, a Metal1-Metal5 via stack (2 x 2 vias) and a Metal1 wire join
the dummies to the guard ring's Metal1. The two bottom wires pass under the Metal3 buses.

A closed p+ guard ring of four ptap1 strips and a closed Metal1 ring encloses everything and is labelled VSS. The
PR boundary (189/4) is the bounding box of every shape. It is set by the pSD of the ptap1 strips, which reaches
0.03 um beyond their Activ, and every other shape lies inside the ring's outer edge.

