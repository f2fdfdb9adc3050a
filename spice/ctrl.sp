* crossvt7 control: input stage, access clock, registers, precharge, mux selects and Q stage
.include gates.sp

.subckt ctrl clk cs we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 iso done so0 so1 so2 so3
+ aclk wr preb rselb0 rselb1 rselb2 rselb3 wsel0 wsel1 wsel2 wsel3 wen
+ ar2 ar3 ar4 ar5 dr0 dr1 dr2 dr3 q0 q1 q2 q3 vdd vddp vss

* input inverters on VDDP: pins see gates only
xiclk clk clkb vddp vdd vss inv wn=0.3u wp=0.6u
xics cs csb vddp vdd vss inv
xiwe we web vddp vdd vss inv
xia0 a0 a0n vddp vdd vss inv
xia1 a1 a1n vddp vdd vss inv
xia2 a2 a2n vddp vdd vss inv
xia3 a3 a3n vddp vdd vss inv
xia4 a4 a4n vddp vdd vss inv
xia5 a5 a5n vddp vdd vss inv
xid0 d0 d0n vddp vdd vss inv
xid1 d1 d1n vddp vdd vss inv
xid2 d2 d2n vddp vdd vss inv
xid3 d3 d3n vddp vdd vss inv
xck clkb ck vddp vdd vss inv wn=0.3u wp=0.6u

* CS and WE latches, transparent while CLK is low
* The access clock is CLK gated by these latches, so a CS or WE that changes while CLK is
* high waits for the next edge instead of starting an access mid-cycle.
xlcs csb ck csbl vddp vdd vss latl
xlwe web ck webl vddp vdd vss latl
xact csbl iso csact vddp vdd vss nor2
xwel webl wel vddp vdd vss inv

* gated clocks: every access, and writes only
xgck ck csact gckb vddp vdd vss nand2 wn=0.4u wp=0.4u
xgckt gckb gck vddp vdd vss inv wn=0.3u wp=0.6u
xwck ck csact wel wckb vddp vdd vss nand3 wn=0.6u wp=0.45u
xwckt wckb wck vddp vdd vss inv wn=0.3u wp=0.6u

* address and WE registers, every access; they store the inverted pins
xfa0 a0n gck gckb a0r vddp vdd vss dff
xfa1 a1n gck gckb a1r vddp vdd vss dff
xfa2 a2n gck gckb a2r vddp vdd vss dff
xfa3 a3n gck gckb a3r vddp vdd vss dff
xfa4 a4n gck gckb a4r vddp vdd vss dff
xfa5 a5n gck gckb a5r vddp vdd vss dff
xfwe web gck gckb wrb vddp vdd vss dff

* data registers, writes only
xfd0 d0n wck wckb d0r vddp vdd vss dff
xfd1 d1n wck wckb d1r vddp vdd vss dff
xfd2 d2n wck wckb d2r vddp vdd vss dff
xfd3 d3n wck wckb d3r vddp vdd vss dff

* register outputs, true levels
xoa2 a2r ar2 vddp vdd vss inv
xoa3 a3r ar3 vddp vdd vss inv
xoa4 a4r ar4 vddp vdd vss inv
xoa5 a5r ar5 vddp vdd vss inv
xod0 d0r dr0 vddp vdd vss inv
xod1 d1r dr1 vddp vdd vss inv
xod2 d2r dr2 vddp vdd vss inv
xod3 d3r dr3 vddp vdd vss inv
xowr wrb wr vddp vdd vss inv wn=0.3u wp=0.6u
xosel0 a0r sel0 vddp vdd vss inv
xosel1 a1r sel1 vddp vdd vss inv

* access flop: D tied high, set by the gated clock, cleared by done or iso
* Clearing the master as well keeps a done that arrives while CLK is still high from setting it again.
xrst done iso rstb vddp vdd vss nor2
xrsti rstb rst vddp vdd vss inv wn=0.3u wp=0.6u
xfacc vddp gck rst acc vddp vdd vss dffr

* access clock buffers
xab acc aclkb vddp vdd vss inv wn=0.3u wp=0.6u
xao aclkb aclk vddp vdd vss inv wn=0.3u wp=0.6u

* precharge: about 60 PMOS gates and the array-wide wire
* After a write, precharge waits for wen to fall. At ss_cold wen is still up 2 ns after acc, and the
* precharge then fought the write driver through the open mux. The NOR2's stacked PMOS is 1.2u, twice
* the 0.6u of the inverter it replaced.
xpr1 acc wen prebn vddp vdd vss nor2 wn=0.3u wp=1.2u
xpr2 prebn preb vddp vdd vss inv wn=0.6u wp=1.2u
xwpreb preb vss cparasitic c=20f

* read enable
xrd aclkb wr rd vddp vdd vss nor2 wn=0.3u wp=0.6u

* column select decode from A[1:0]
xs0 sel1 sel0 s0 vddp vdd vss nor2
xs1 sel1 a0r s1 vddp vdd vss nor2
xs2 a1r sel0 s2 vddp vdd vss nor2
xs3 a1r a0r s3 vddp vdd vss nor2

* mux drivers: each line runs across four bits, eight mux gates and a wire
xr0 s0 rd rselb0 vddp vdd vss nand2 wn=0.4u wp=0.4u
xr1 s1 rd rselb1 vddp vdd vss nand2 wn=0.4u wp=0.4u
xr2 s2 rd rselb2 vddp vdd vss nand2 wn=0.4u wp=0.4u
xr3 s3 rd rselb3 vddp vdd vss nand2 wn=0.4u wp=0.4u
xwrsel aclkb wrb s0 s1 s2 s3 wen wsel0 wsel1 wsel2 wsel3 vdd vddp vss wrsel
xwrs0 rselb0 vss cparasitic c=6f
xwrs1 rselb1 vss cparasitic c=6f
xwrs2 rselb2 vss cparasitic c=6f
xwrs3 rselb3 vss cparasitic c=6f

* Q stage on VDD: low while iso is high, whatever VDDP does
xq0a so0 q0n vdd vdd vss inv
xq1a so1 q1n vdd vdd vss inv
xq2a so2 q2n vdd vdd vss inv
xq3a so3 q3n vdd vdd vss inv
xq0b q0n iso q0 vdd vdd vss nor2 wn=0.3u wp=0.6u
xq1b q1n iso q1 vdd vdd vss nor2 wn=0.3u wp=0.6u
xq2b q2n iso q2 vdd vdd vss nor2 wn=0.3u wp=0.6u
xq3b q3n iso q3 vdd vdd vss nor2 wn=0.3u wp=0.6u
.ends

* Write enable and selects, decoded from the registered WE and address as the access clock starts
* We keep them in a block of their own, so that cell_write drives its row through this same path.
.subckt wrsel aclkb wrb s0 s1 s2 s3 wen wsel0 wsel1 wsel2 wsel3 vdd vddp vss

* write enable
* wenx drives the four select NAND2s and the wen buffer (8.4 um of gate), and its rise starts the
* select, so the NOR2's stacked PMOS is 3.2u. wen carries the four write drivers' enables (55 um of
* gate) and the wire across the array, so the buffer steps up about five times a stage. The old
* single NOR2 with 1.2u PMOS took 15 ns to raise wen at ss_cold, after WL had fallen. Precharge waits
* for wen to fall, so the NOR2's NMOS (0.6u) and the buffer's first PMOS (1.6u) set how soon after
* acc it starts: wen falls about 2 ns after acc at ss_cold.
xwenx aclkb wrb wenx vddp vdd vss nor2 wn=0.6u wp=3.2u
xwenb wenx wenxb vddp vdd vss inv wn=0.4u wp=1.6u
xwen wenxb wen vddp vdd vss inv wn=2u wp=4u
xwwen wen vss cparasitic c=8f

* column selects
* A wsel line drives the write-mux gates of four columns (17.8 um) and its wire, about 30 fF. Near the
* top of its rise the mux channels and the drawn wire's coupling to the falling write pair and
* bitline draw about 40 fC (our estimate). With a 2.4u PMOS the line sat at 0.70 V for 0.5 ns at tt and reached 90%
* only 0.26 ns before WL, so the PMOS is 4.8u, and the NAND2 stack that pulls its gate down is 1.2u.
* The line's fall is not timed, as the write drivers are off once wen has fallen.
xw0 s0 wenx wselb0 vddp vdd vss nand2 wn=1.2u wp=0.4u
xw1 s1 wenx wselb1 vddp vdd vss nand2 wn=1.2u wp=0.4u
xw2 s2 wenx wselb2 vddp vdd vss nand2 wn=1.2u wp=0.4u
xw3 s3 wenx wselb3 vddp vdd vss nand2 wn=1.2u wp=0.4u
xwi0 wselb0 wsel0 vddp vdd vss inv wn=0.6u wp=4.8u
xwi1 wselb1 wsel1 vddp vdd vss inv wn=0.6u wp=4.8u
xwi2 wselb2 wsel2 vddp vdd vss inv wn=0.6u wp=4.8u
xwi3 wselb3 wsel3 vddp vdd vss inv wn=0.6u wp=4.8u
xwws0 wsel0 vss cparasitic c=6f
xwws1 wsel1 vss cparasitic c=6f
xwws2 wsel2 vss cparasitic c=6f
xwws3 wsel3 vss cparasitic c=6f
.ends
