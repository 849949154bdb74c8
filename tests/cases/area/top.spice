* two of known and one drawn, one level down

.include known.spice

.subckt pair a b vdd vss
x1 a mid vdd vss known
x2 mid b vdd vss known
.ends pair
.subckt top a b vdd vss
xpair a mid vdd vss pair
xdrawn mid b vdd vss drawn
xwire mid vss cparasitic c=40f
.ends top
