* copies_dfftmr: eight values clocked into every copy of idv_dfftmr_1
* ------------------------------------------------------------------
* copies_dfftmr.sp    storage nodes of each copy, probed one by one
* ------------------------------------------------------------------

* CLK rises at period/2 and every period after it. D takes the next value an eighth
* of a period into each low phase. The values 1 0 0 1 1 0 1 0 give every transition
* and both held values. identicalvoter.studies.copies judges the waveforms.
.param period = 4n
.param edge   = 50p
.param change = {period / 8}

* D and CLK reach the cell through kit buffers, as in a block
vd d_source 0 pwl(
+ 0                              0
+ {0 * period + change}          0       {0 * period + change + edge} {vdd}
+ {1 * period + change}          {vdd}   {1 * period + change + edge} 0
+ {3 * period + change}          0       {3 * period + change + edge} {vdd}
+ {5 * period + change}          {vdd}   {5 * period + change + edge} 0
+ {6 * period + change}          0       {6 * period + change + edge} {vdd}
+ {7 * period + change}          {vdd}   {7 * period + change + edge} 0 )
vclk clk_source 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
xbuffer_d   d   d_source   vdd vss sg13g2_buf_1
xbuffer_clk clk clk_source vdd vss sg13g2_buf_1

* cell under test, with the load of a kit flip-flop's D pin on Q
xdut d clk q vdd vss idv_dfftmr_1
cq q 0 2f

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* eight rising edges and the low phase after the last
.control
set wr_singlescale
set wr_vecnames
tran 10p 34n
let clk = v(clk)
let d   = v(d)
let x1_m  = v(xdut.x1_m)
let x1_mb = v(xdut.x1_mb)
let x1_s  = v(xdut.x1_s)
let x1_sb = v(xdut.x1_sb)
let x2_m  = v(xdut.x2_m)
let x2_mb = v(xdut.x2_mb)
let x2_s  = v(xdut.x2_s)
let x2_sb = v(xdut.x2_sb)
let x3_m  = v(xdut.x3_m)
let x3_mb = v(xdut.x3_mb)
let x3_s  = v(xdut.x3_s)
let x3_sb = v(xdut.x3_sb)
wrdata copies.txt clk d x1_m x1_mb x1_s x1_sb x2_m x2_mb x2_s x2_sb x3_m x3_mb x3_s x3_sb
.endc

.end
