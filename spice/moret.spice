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

* estimated wire loads
cwsp sump vss 10f
cwsn sumn vss 10f
cwq q vss 10f
cwqb qb vss 10f
cwr r vss 15f
cwrb rb vss 15f
cwclkr clkr vss 20f
cwclks clks vss 10f
.ends
