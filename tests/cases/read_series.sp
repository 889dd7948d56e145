* whetleak read current by hand {corner}
{models}
.option gmin=1e-18 abstol=1e-18 reltol=1e-4

* The access device from the bitline into the read node, and the two parallel pull-downs from
* the read node to ground, each with the node held at the cell's own read node voltage.
vdd vdd 0 {vdd}
vaccess node_a 0 {node}
vpull node_p 0 {node}
xaccess vdd vdd node_a 0 {model} W={width} L={length}
xpull1 0 vdd node_p 0 {model} W={width} L={length}
xpull2 0 vdd node_p 0 {model} W={width} L={length}

.control
option temp={temp}
op
let tmp = i(vaccess)
echo i_access = $&tmp
let tmp = -i(vpull)
echo i_pull_down = $&tmp
.endc
.end
