* laibex pseudores: summing-node current and inner nodes of one string, wells driven as in the channel
.include ../circuits/laibex_pseudores.spice

* SOURCES
* a is the summing node on vcm and b is out, 100 mV above or below it. The
* wells sit on taps of a sixteen-unit divider from a to b, at 1/16, 1/8, 3/8
* and 3/4, as in the negative string.
Va a 0 0.65
Vb b 0 0.75
R1 a well1 1meg
R2 well1 well2 1meg
R3 well2 well3 4meg
R4 well3 well4 6meg
R5 well4 b 4meg

* The string's ends are read through their own 0 V sources, apart from the
* divider's current.
Vsum a sum 0
Vend b end 0
xstring sum end well1 well2 well3 well4 0 laibex_pseudores

.control
save v(well1) v(well2) v(well3) v(well4) i(vsum) v(xstring.node1) v(xstring.node2) v(xstring.node3)
op
let ia_up = i(vsum)
* Where each inner node sits between its two wells, 0.5 for an even split.
let split_up = abs(vector(3))
let split_up[0] = abs((v(xstring.node1) - v(well1))/(v(well2) - v(well1)) - 0.5)
let split_up[1] = abs((v(xstring.node2) - v(well2))/(v(well3) - v(well2)) - 0.5)
let split_up[2] = abs((v(xstring.node3) - v(well3))/(v(well4) - v(well3)) - 0.5)
alter vb dc=0.55
op
let ia_down = i(vsum)
let split_down = abs(vector(3))
let split_down[0] = abs((v(xstring.node1) - v(well1))/(v(well2) - v(well1)) - 0.5)
let split_down[1] = abs((v(xstring.node2) - v(well2))/(v(well3) - v(well2)) - 0.5)
let split_down[2] = abs((v(xstring.node3) - v(well3))/(v(well4) - v(well3)) - 0.5)

* FIGURES
let ia_up_fa = op1.ia_up*1e15
let ia_down_fa = ia_down*1e15
let asymmetry_pct = 100*(op1.ia_up + ia_down)/(op1.ia_up - ia_down)
let split_worst = vecmax(op1.split_up)
if vecmax(split_down) > split_worst
  let split_worst = vecmax(split_down)
end
echo "ia_up_fa = $&ia_up_fa"
echo "ia_down_fa = $&ia_down_fa"
echo "asymmetry_pct = $&asymmetry_pct"
echo "split_worst = $&split_worst"
.endc
.end
