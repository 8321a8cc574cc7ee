* moret: the whole modulator

.include moret_front.spice
.include moret_int2.spice

.subckt moret vdd vss vinp vinn vrefp vrefn vcm ibias clk trim0 trim1 trim2 trim3 trim4
+ test_en testp testn dout

xbias vdd vss ibias ib1 ib2 moret_bias

xfront vdd vss vinp vinn vrefp vrefn vcm ib1 trim0 trim1 trim2 trim3 trim4 r rb q qb
+ x1p x1n mainp mainn dirp dirn vg1p vg1n vg1p vg1n cms1 cms1 moret_front

xint2 vdd vss x1p x1n mainp mainn vcm ib2 trim0 trim1 trim2 trim3 trim4 x2p x2n
+ vg2p vg2n vg2p vg2n cms2 cms2 moret_int2

* the direct path is crossed: it enters with a negative sign
xsum vdd vss x2p x2n dirn dirp testp testn test_en vcm vrefp sump sumn moret_summer

xquant vdd vss sump sumn clks clkr q qb r rb dout moret_quantizer
xclock vdd vss clk clkr clks moret_clock

* holds both integrators' states from power-up until both common modes settle
xreset vdd vss vrefp vcm clk cms1 cms2 x1p x1n vg1p vg1n x2p x2n vg2p vg2n released moret_reset

* estimated wire loads
cwsp sump vss 10f
cwsn sumn vss 10f
cwq q vss 10f
cwqb qb vss 10f
cwr r vss 15f
cwrb rb vss 15f
cwclkr clkr vss 20f
cwclks clks vss 10f
* the reset's ties sit beside each integrator's virtual grounds and outputs; its comparators are about
* 100 um from the sense nodes, and its clock input is the pin's net
cwrvg1p vg1p vss 3f
cwrvg1n vg1n vss 3f
cwrvg2p vg2p vss 3f
cwrvg2n vg2n vss 3f
cwrx1p x1p vss 5f
cwrx1n x1n vss 5f
cwrx2p x2p vss 5f
cwrx2n x2n vss 5f
cwrcms1 cms1 vss 5f
cwrcms2 cms2 vss 5f
cwrclk clk vss 10f
.ends
