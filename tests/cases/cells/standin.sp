* Stand-in cells for the control of bench/cells.sp, with no kit models.
* tspc_mdff is a master and a slave capacitor behind switches: the master
* follows D while CLK is low and the slave takes it, buffered, while CLK is
* high. The slave leaks to VSS through slave_leak, and supply_leak and
* back_current set what the supply gives. Each clock edge draws from the
* supply edge_cap times VDD squared, three times that on a falling edge, and
* times 1 + D + 2 Q in units of VDD, so every edge and state of the clock
* energies has a figure of its own. The parameters come from the deck that
* includes this file.

.model open_low sw vt=-0.6 vh=0.05 ron=2k roff=1e15
.model open_high sw vt=0.6 vh=0.05 ron=2k roff=1e15

.subckt inv_1 A Y VDD VSS
cin A VSS 2f
bout drive VSS v = v(VDD) - v(A)
rout drive Y 5k
rleak VDD VSS 1e10
.ends inv_1

.subckt tspc_mdff D CLK Q VDD VSS
cclk CLK VSS 4f
cd D VSS 1.5f
smaster D master VSS CLK open_low
cmaster master VSS 10f
ebuffer buffered VSS master VSS 1
sslave buffered slave CLK VSS open_high
cslave slave VSS 10f
rslave slave VSS {slave_leak}
bout drive VSS v = v(slave)
rout drive Q 5k
rleak VDD VSS {supply_leak}
iback VSS VDD {back_current}
bclock VDD VSS i = {edge_cap} * (2 * abs(ddt(v(CLK))) - ddt(v(CLK))) * (1 + v(D) / {vdd} + 2 * v(Q) / {vdd})
.ends tspc_mdff
