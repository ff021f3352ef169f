* ==============================================================================
* column_line.spice
* Column line wire and pixel junction load
* ==============================================================================

* Bench model, not part of the IP: 300 fF of wire and the junctions of the
* column's other pixels, as an estimate.

.subckt column_line col vss
C_line  col  vss  300f
.ends column_line
