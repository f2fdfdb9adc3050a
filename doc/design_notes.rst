Design notes
============

Each entry is a failure met while designing, with its cause and the fix that is now in the design.

Whole-macro transient stopped with a time step too small
--------------------------------------------------------

The first whole-macro runs stopped with "timestep too small" one to five nanoseconds after a clock
edge, mostly in write cycles, and took 11 to 14 Newton iterations for each time point before they
did. The node that ngspice names in the message is only the first PSP instance that asked for
another iteration, so it said nothing. A shunt capacitance on every node made the run fail
earlier, a shunt conductance later, and KLU failed at the same instant as the default solver. A
reltol of 2e-4 still failed after ten cycles. A maximum step of 0.25 ns failed after three to 62
cycles. A maximum step of 0.1 ns, or a reltol of 1e-4, ran through 20 cycles at under three
iterations a point, but a whole macro run then took about an hour, because the idle part of every
cycle was stepped at 0.1 ns as well. The whole-macro decks now keep the normal step control and add
a source that drives nothing but its resistor, with a PWL corner every 0.5 ns from each rising
clock edge to 6 ns after the falling one, which keeps the steps short while the periphery
switches. Windows of 12.5 ns after the rising edge and 5.5 ns after the falling one were not
enough: at ss_cold and at 0.7 V the runs stopped 14 to 18 ns after a rising edge, in a write. The kit's MIM capacitor on VDDP (55 mohm in series) was also replaced by an
NMOS gate capacitor of the same value while this was being chased. The step-mark source treated a
symptom and is gone: the cause and its fix are in "Whole-macro runs stopped once a Newton step
failed" below.

Operating point of the whole macro took minutes
-----------------------------------------------

Plain Newton never converged on the operating point of the whole macro with its 256 preloaded cells,
and ngspice spent about 2,000 iterations in the fallbacks before gmin stepping succeeded (four to
eight minutes). With noopiter the operating point goes straight to gmin stepping.

Write of 0 did not flip in phase 1 at sf_cold
---------------------------------------------

With a 0.2 um PGL the floating Qb was kicked about 0.15 V below ground as WLRB and Q fell, which
gave PUL 0.9 V of gate drive against a weak cold NMOS, and a bitline left at about 0.1 V by a narrow
write mux made it worse. PGL is now 0.8 um with PDL at 1.2 um, and the write mux is 2 um, so the
bitline stays within about 30 mV of ground.

Write of 1 failed under mismatch with a wider PUR
-------------------------------------------------

With PUR at 0.3 um, 2 of 40 samples at sf_cold did not write a 1 even with an 8 ns phase 2. PUR is
now at minimum width, with PGR 0.6 um, PMR 0.45 um and PDR 0.9 um.

Word line fell late after SAE
-----------------------------

The word line fell 0.8 ns after SAE because wlen went through a NAND3 with a heavy fanout. The
address pair is now decoded first so that wlen meets a NAND2, the NOR2 driver is wider and wlen has
a 5 um inverter.

WLRB fell after WL
------------------

WLRB fell 0.73 ns after WL, so a write of 1 happened in a 6T window before phase 1. wp1 is now taken
from wlenb, so that it rises with wlen.

Done came before the word line fell in a write
----------------------------------------------

At ss_cold done came before WL fell in a write, because its chain started at the end of phase 2 and
was shorter than the word-line fall path. done now starts at the fall of wlen, qualified by sae or
the end of phase 2.

Slow wake with a small weak switch
----------------------------------

With a 2 um weak switch VDDP took 63 ns to reach 95% at ss_cold. A 5 um switch takes 35 ns.

Judged write phases came out short in cell_write
------------------------------------------------

The bench placed its WP1 edges with rowdec delays measured on the slower edges of wlgen, so the
judged phases came out 13% short. Calibration writes from the bench sources now give rowdec's delay
for the bench's own edges. A PWL source altered while a run is paused also lost its breakpoints,
so edges are only altered between transients.

Write of 1 did not finish within 0.6 T2
---------------------------------------

With four stages from the end of phase 1 to the end of phase 2, T2 was 0.89 to 1.16 ns, so a phase 2
cut to 60% ended before a write of 1 had finished at tt, sf_cold and ss_cold. The chain now has
eight stages (T2 of 2.2 to 2.85 ns), so 0.6 T2 is about twice the time a write of 1 takes.

Output latch fired on both inputs at ff_hot
-------------------------------------------

Both sense-latch nodes fall together to 0.35 to 0.4 V before they part, which is below a plain
NOR's threshold, so set and reset both fired at ff_hot and left a 1.2 mV systematic offset. Set
now needs b low and a back high, and reset the mirror.

Offset search biased at ss_cold
-------------------------------

Trials near the offset resolved too late for the output latch to follow, which biased the search
by +7 mV at ss_cold. Each trial is now judged on the sign of the latch nodes.

Offset search re-read the models on every trial
-----------------------------------------------

alterparam with reset re-read the kit models on every trial, at 0.23 s each. The search now uses
alter on the DC sources, which keeps the mismatch and the circuit.

Operating point of column_read lost the cell states
---------------------------------------------------

In about one mismatch sample in ten the operating point of column_read failed gmin and source
stepping, and the fallback transient operating point dropped the cell states, which once showed as
a false flip. KLU solved all 60 failing and passing cases, and the bench now checks the start state
of every cell.

First read after the write pass failed at sf_cold
-------------------------------------------------

In the macro run at sf_cold the first read after the sixteen diagonal writes (word 0, data 1010)
returned 1 on bits 0 and 2, 10.3 ns after the edge, while the cells held the right data. A short
run at sf_cold with the sense nodes saved (writes to words 0, 48 and 63, a deselect and reads of
words 0 and 63) showed the cause: when the row address changes, the high predecode NAND2 (0.6 um,
loaded by four row drivers) took about 3 ns to fall, so the word line crossed half VDD about 1.3 ns after wlen,
while the replica word line, two small inverters after wlen, had already started the replica
bitline. SAE rose as the word line reached VDD, with a data-line split of about 50 mV and still
growing, so reads after an address change were decided on a split of tens of millivolts; in the
whole run it was the first read after the writes that went wrong. The high predecode NAND2 is now 2.4 um (and its address drivers wider), so it has
settled before wlen rises, and the replica word line is a copy of the low-predecode NAND2 and the
row driver with the loads of a real predecode line and word line. In the same short run the word
line and the replica word line now rise together and SAE comes 1.3 ns later with a data-line split
of about 190 mV (sf_cold), and column_read's nominal data-line split at sf_cold went from 130 to
198 mV.

Whole-macro run at ss_cold stops again after the sense-timing fix
-----------------------------------------------------------------

With the new replica word line and high predecode, the whole-macro runs at tt, ff_hot, sf_cold,
fs_hot and tt at 0.7 V ran through, but the ss_cold run stopped at 187.7 ns, in the fourth cycle (a
write), 2.7 ns after the falling clock edge, with ngspice's "timestep too small". Nothing in the
circuit is out of the ordinary there: the access flop and the data registers' masters switch as the
clock falls, and the supply current is about 20 uA and falling. The last accepted point was
followed by Newton failures at every step down to the minimum, so it is not a step that is too long.
Internal nodes of stacked gates that are off on both sides sit up to 0.23 V above VDDP and 0.17 V
below ground, kicked there by their gates, which points at such nodes, whose only conduction is
junction leakage and which cold makes nearly floating. Tried in scratch runs of the same deck at
ss_cold: itl4=40, gmin=1e-11 and the default solver in place of KLU all stopped at the same
instant; rshunt=1e12 (1 pS on every node, a few nA in all) ran past it and stopped at 1.61 us, in
a read. The cause was found later and is the one of "Whole-macro runs stopped once a Newton step
failed" below: the PSP devices have no Newton limiting, and a long step across ctrl's latches
failed for good. With the charge tolerance of that note the ss_cold run goes through.

cell_write stops in one sf_cold sample, and a short phase 2 fails in three
--------------------------------------------------------------------------

In the clean-clone ``.ci/run`` of commit 37efe46, cell_write sample 147 at sf_cold stopped with
"timestep too small" at 74.2 ns, 0.4 ns after the word line rose in the third judged write, and
gave no figure. The bench stopped the same way in sample 103 at sf_cold before the replica word
line changed. In the same run a write of 1 with phase 2 cut to 60% failed in ss_cold samples 29 (3
cells) and 181 and in sf_cold sample 181, where the measured T2 was 1.37 to 1.68 ns instead of
about 3 ns. Both causes were found later. The short T2 came from the old bench (see "Short phase 2
in cell_write came from the bench"), and the stop is the Newton failure of "Whole-macro runs
stopped once a Newton step failed", met again in "cell_write stopped at the write assist" below.

Short phase 2 in cell_write came from the bench
-----------------------------------------------

The short T2 behind the three write_t2_short failures (ss_cold samples 29 and 181, sf_cold sample
181) was the old bench's own doing. It reached rowdec through transmission gates that loaded
wlgen's WP1 NOR3, so WP1's edges took several nanoseconds and WLRB rose late. In ss_cold sample 29
the old bench gave T1 = 9.14 ns and T2 = 1.44 ns, and a scratch copy of the same deck with wlgen
wired straight to rowdec gave 7.55 ns and 3.24 ns. The new cell_write has no switch on wlgen's
outputs: wlgen drives a predecoder and a row driver of its own, and the judged row is timed from
bench sources.

cell_write judged the write with a driver the design does not have
------------------------------------------------------------------

The old cell_write pulled its data lines down through its own NAND2 with 8 um stacked pull-downs
(about 4 um effective) and carried copies of the leg's write devices, while the design's write
driver is a clocked inverter with 2.4 um stacked pull-downs. The bench now instantiates the
design's ``legperiph`` for every column and ``wrdriver`` for every bit. On the old read path at
sf_cold (200 samples, 0.75 V) the least write margin went from 564.8 mV with the old bench (180
samples, sample 181 the least) to -272.2 mV with the new one (sample 187), with the median
unchanged at 741 mV. The negative figure is a write of 0 that has not flipped when WLRB rises and
finishes in phase 2, so it is not a failure, but it is well past the architecture's budget of
0.5 T1 for a write of 0.

Whole-macro runs stopped once a Newton step failed
--------------------------------------------------

The cause of the "timestep too small" stops in the whole-macro decks was found by logging every
Newton iteration of the kit's PSP devices in scratch runs at ss_cold with the step-mark source
removed. A step of 0.79 ns carried the CS and WE latches and the clock gates through a 0.7 V swing
and passed the truncation check, and on the next step (0.95 ns) the first iterate put csact at 3.7 V
and wel at 2.8 V. The iterates then ran to tens of volts and to NaN. The PSP devices have no Newton
limiting, and ngspice retries a rejected step from the last iterate rather than from the last
accepted point, so every retry down to 2.5e-21 s started from NaN. The node that ngspice names is
only the first in equation order; after the stop ``where`` finds no unconverged node and every node
is NaN.

The steps were that long because the default charge tolerance of 10 fC is about ten times the charge
that a minimum gate moves, so the truncation error never saw the periphery switch. The decks now set
``chgtol=5e-16`` (and ``vntol=1e-5``, which saves the last Newton iteration on nodes at 0 V), and the
step-mark source is gone. At ss_cold a charge tolerance of 4e-15 stopped at 36.1 ns, 2e-15 at 161.7
ns, 1e-15 at 587.1 ns and 5e-16 ran the whole 3,962 ns. Every stop seen at ss_cold started in ctrl's
latches and flops about 2 ns after a clock edge, where a transmission-gate input fights the clocked
feedback while ck and ckb overlap. Latches with clocked-inverter inputs moved the stop later at 1e-15
but did not remove it, so they were not kept.

Operating point of the whole macro took a minute
------------------------------------------------

The whole-macro operating point took 565 to 793 Newton iterations through gmin stepping. The decks
now give node sets of the idle macro (``benches/idle_state.txt``, taken from a tt operating point
by ``gen_benches.py --idle``), filtered to nets that the blocks still have, and the operating point
takes 18 to 53 iterations.

Read pair lagged the bitlines
-----------------------------

Right after the data lines were split, column_read at tt gave 768.8 mV of bitline split but only
247.3 mV on the read pair at SAE. The 0.3 um read mux turned on in time but drove about 13 fF: 4.7 fF
of mux drains and wire and 8 fF of sense amplifier behind the open isolation, while the bitline fell
at about 1 V/ns. The read mux is now 0.6 um. A PMOS read mux also stops passing a bitline that falls
below about 0.5 V, so a bitline swing beyond about 0.3 V adds energy and no split.

Latch and flop keepers fought their inputs
------------------------------------------

In short whole-macro runs (six cycles at ss_cold and at tt and 0.7 V) a charge tolerance of 2 to
4 fC stopped the run about 2.4 ns after a falling clock edge, where the CS and WE latches open. The
keepers were minimum clocked inverters as strong as the input transmission gate, so while ck and
ckb overlapped the input fought its own keeper. The keepers of latl, dff and dffr now have long
data devices (0.15/0.5 um) and minimum clock devices, so the input wins at once. The same short runs
then went through at 4 fC and stopped only at 8 fC, at the same cost per point.

A coarser charge tolerance stopped whole runs
---------------------------------------------

With the new keepers a whole macro run at 4 fC still stopped (tt at 0.7 V at 261.6 ns, ss_cold at
1,437 ns), and at 2 fC the ss_cold run stopped at 1,072.4 ns, in a read. The last accepted step
before the 4 fC stop carried the gated clocks and the flops' slave nodes through most of their
swing. The decks stay at 0.5 fC, where every corner runs through. At that tolerance a write cycle
takes about 300 time points and a read about 270, one gate transition after another over the first
35 ns, and about 28% of the points are rejected by the truncation check. The whole-macro runs take
about 30 Newton iterations per simulated nanosecond, which is 34 to 40 CPU-minutes a run instead of
the 20 of the architecture. maxord, vntol and abstol changed the count by 3% at most.

cell_write stopped at the write assist
--------------------------------------

With a charge tolerance of 1 fC, cell_write sample 98 at sf_cold stopped with "timestep too small"
at 27.1 ns. Steps of 0.16 to 0.23 ns ran across the turn-on of the row driver's write assist, where
WL and WLRB drive each other. The bench uses 0.5 fC, as the whole-macro decks do, and the same
sample runs through.

cell_write stopped after a pause inside a write
-----------------------------------------------

A version of the one-transient bench paused as WLRB rose to place the word-line fall. After the
resume the steps grew to 163 ps into the start of a write of 1, and ss_cold sample 24 stopped at
37.67 ns. The bench never pauses inside a write now. A calibration write on the judged row, with
precharge on and the drivers off, gives the delays from the bench's sources to WL and WLRB on that
row, and this also removed a 4 to 6% error in the judged phase 2 that a first guess from wlgen's own
row had left.

High write line sagged through the NMOS write mux
-------------------------------------------------

In sf_cold sample 171 the high bitline of a write of 1 fell to 75 to 82 mV through the NMOS-only
write mux, because the selected cell pulled it down in phase 1 and the NMOS could not lift it back.
The write of 1 had not flipped when WL fell. The write mux is now a transmission gate with its own
select inverter, and the write driver's clocked inverters are 6 um and 2.4 um. The low bitline now
sits at 35 to 41 mV at sf_cold instead of 59 to 64 mV, and the same cell flips at 0.32 T2.

The write assist is needed
--------------------------

Without the row driver's write assist the word line took over 4 ns to pass 0.7 V at ss_cold,
because the row driver's pull-up is narrow on purpose for the read. A write of 0 then had not
flipped by 0.6 T1 even without mismatch. The assist stays, and the charge tolerance above keeps it
from stopping runs.

A write of 0 stalls at the cold corners
---------------------------------------

In cell_write at ss_cold and sf_cold (100 samples each, on the write path before the replica was
cut to a quarter), 18 of 200 cells had not flipped by 0.6 T1 and finished in phase 2, the last at
0.66 T1. In the clean-clone CI run of commit b6ff857 (200 samples a corner) 31 samples at ss_cold
and 27 at sf_cold have a negative write margin at 0.6 T1. The architecture's budget of 0.5 T1 is
therefore not met there, although no write fails. Q stops near 0.46 V against PUL while Qb sits 0.12 to 0.19 V below
ground, pulled there by coupling as WLRB and Q fall. The cause lies in the cell (PGL against PUL
and that coupling), not in the write driver. It is open.

column_read stopped without its step cap
----------------------------------------

With the 0.2 ns step cap removed and the default charge tolerance, column_read sample 8 at sf_cold
stopped with "timestep too small" at 68.65 ns, as the flops switched. The bench now uses the whole
macro's charge tolerance, with no step cap. The default tolerance had also moved the mean SAE delay
at sf_cold from 6.67 to 6.98 ns.

Quarter-size replica lost the row's timing
------------------------------------------

The replica was cut from half to a quarter of a column and a row to save energy. With kread = 7 the
trip gates on the replica bitline, which do not scale, stretched the pulse, and the bitline split
rose to 433 mV at tt. Then a smaller pull-down in rowdec's line drivers let the replica lead the
real word line, with a 0.66 ns pulse and 100 mV of split at tt. kread is now 9 with a 0.6 um replica
pull-up, and the replica's line driver is scaled with rowdec's.

Energy deck stopped on stale node sets
--------------------------------------

After rowdec's nets changed, the energy deck stopped with a node-set syntax error. The deck and the
whole-macro decks are typed out again by their generators after any change of a block's nets, and
the generators keep only node sets on nets that the blocks have.

Drawn column far heavier than its wire estimates
------------------------------------------------

The first drawn column (layout/column.py) is clean in the kit's DRC deck and matches its schematic,
but its extraction carries much more wiring than the schematic's estimates. With the extracted
column in column_read (tt, nominal) the read-pair split fell to 114.9 mV, against 247.7 mV on the
schematic, and in the column bench (signoff/column.toml) the column read 0 for a stored 1 at
ss_cold. Three changes to the drawing were tried, each checked with `signoff run
signoff/column.toml`:

1. The VSS lines moved away from the bitlines and the bitline devices were grouped at the start of
   the periphery, which took the bitlines from 19.0 and 21.7 fF to 17.1 and 16.9 fF. The shield
   rows below brought them back to 21.4 and 20.3 fF, so VSS and VDD now run on Metal4 over the
   cells (20.1 and 19.9 fF in the end). Most of the rest is the Metal3 run and the drops through
   the periphery's channel.
2. The read pair had 18.4 against 9.6 fF, with 8.2 fF from rdl to the precharge clock beside it. It
   now runs on rows of its own between grounded shields: 17.2 against 16.0 fF, and no clock beside
   it.
3. The latch nodes had 17.6 against 13.5 fF, and 7.8 to 9.0 fF between them once they shared a
   shielded pair of rows, because their interleaved drops crossed the whole channel side by side.
   Each now has a row next to the NMOS and a row next to the PMOS, joined once: 19.6 and 18.7 fF,
   5.0 fF between them.

At ss_cold the latch now decides right within 2 ns of SAE, but a, abar, set and the other gate
nodes of the sense amplifier carry 12 to 20 fF each, against a few fF in the schematic, so set rises
only after SAE has fallen and the output latch keeps its old value. Doubling the latch and tail
devices in the extracted netlist by hand (a scratch run, not kept) resolved the latch by 46 ns but
set still reached only 0.2 V by 48 ns. The cause is the drawing style: every device is a strip of
its own on a 0.41 um grid, and every net a Metal3 row of one channel of 20 rows under a 55 um wide
periphery. The fix is a periphery drawn pitch-matched to the legs with local wiring, the sense
amplifier above all. Until then the macro's benches keep the column's schematic with the wire
estimates, which the array now adds since the block files carry no wire.

The design's own SAE window sets the target for that redraw. In column_read (schematic, nominal,
with a fall measure added by hand) SAE stays high for 3.85 ns at tt, 1.97 ns at ff_hot and 8.9 ns at
ss_cold. The column bench's fixed 6.5 ns pulse is therefore kinder than the design at tt and ff_hot
and harsher at ss_cold, but the extracted column also fails at ss_cold with an 8.9 ns pulse, while it
reads right at tt and ff_hot with their windows. Scratch runs of column_read at ss_cold with a
capacitor added on each of the sense amplifier's nodes (a, b, abar, bbar, set, rst, saeb, tail,
outb and the output) put the output 2.3 ns after SAE with none, 4.0 ns with 3 fF, 5.8 ns with 6 fF and
8.1 ns with 10 fF, all reading right. So the redrawn sense amplifier should add no more than about
3 fF of wiring to any of these nodes.

The sense amplifier was then redrawn as a block of its own right after the leg: a PMOS row and an
NMOS row on the same grid with the gates of each CMOS gate shared as one poly line, and its nets on
Metal2 rows between the rows, reached by Metal1 from the nodes and by poly contacts from the gates.
A PMOS pin's row lies at least two rows above an NMOS pin's row in the same slot, which keeps Metal1
ends and poly pads apart. The latch nodes came to 6.9 and 8.1 fF, because b ran beside set on the
first free rows, and to 6.95 and 7.06 fF once each was pinned beside one half of the read pair. The
column bench then read right at tt, ss_cold and ff_hot.

The bitlines came next. A cut scratch copy of the drawing (the bitlines opened at the array's edge
and labelled on both sides) put 7.1 and 5.2 fF in the array, close to the 8 fF estimate, and 10.8
and 12.5 fF in the periphery. The leg's PMOS now share diffusion (read mux, precharge and read mux
in one strip, write mux, equalizer and write mux in another) and the bitlines take the channel's
first rows, next to the PMOS that reach them: 14.3 and 13.7 fF in all. The latch nodes ended at
7.45 and 6.72 fF and the read pair at 8.7 and 8.4 fF, and the column bench still reads right at the
three corners.

The read path with this column is still short of the schematic's. With the extracted column in
column_read (the layout key set in a scratch copy of the configuration, nominal) the read-pair split
is 128.6 mV at tt and 112.9 mV at ss_cold, against 247.7 and 201.6 mV on the schematic, and the
output follows SAE 2.6 and 6.9 ns later, against 0.9 and 2.3 ns. Taking 3.7 fF off the bitlines
did not raise the split (133.9 mV at tt before), so something besides the bitlines' wire sets it
too; the read pair and the devices' own load are the next to look at. On the schematic the least of 30 samples at ss_cold is about half the nominal split, so it
would fall well below 90 mV. A replica slowed to match the drawn load would restore the split, but
the bitlines' read energy would rise by about half, so the estimates, the replica and the energy
budget have to be revisited together. Scratch runs of column_read at tt on the extracted netlist with
some of its wire capacitors deleted show where the split goes: 128.6 mV with all of them, 170.1 mV
without those on the bitlines, 168.6 mV without those on the read pair, and 272.6 mV without any
(against 247.7 mV on the schematic with its estimates). The bitlines and the read pair weigh about
the same.

Wide-metal spacing hidden by shielding
--------------------------------------

KLayout's separation check between a metal layer and its own wide part shields by default, and with
shielding two wide lines side by side show no space at all, because each line's copy in the wide
layer hides the gap. A small DRC script of ours found 0 violations for two 1 um lines 0.2 um apart over 3 um, and 2 without shielding. The script
now measures without shielding and drops a pair only where other metal lies between its edges. We
have not run this case on the kit's own deck.

Column drawing changed from run to run
--------------------------------------

The channel's rows were handed out in the order of each net's leftmost terminal, and nets with the
same leftmost x came out of a Python set, whose order follows the interpreter's string hashing. Two
builds of the same script therefore drew different channels, and the column bench's split moved by
a few tenths of a millivolt between them. Ties are now broken by the net's name, and three builds
under different hash seeds are identical.

Wire loads moved out of the blocks
----------------------------------

When the bitline and read-pair wire left colleg and column for the array, the cell_write bench got
a second copy of its write-pair loads, and every cell_write run of a clean-clone CI run stopped with
"device already exists". sense_offset lost the 8 fF bitline estimate of its selected leg. Both
benches now carry the estimates once, and cell_write, sense_offset and column_read at tt give the
same figures as on commit b6ff857.

The macro with the extracted column
-----------------------------------

Scratch runs with the column's layout key set in a copy of the configuration (not committed) show
what stands between the drawn column and the macro's rows.

* column_read with 30 samples at five corners read right everywhere, but its least bitline split
  was 85.6 mV at tt, 58.9 at ss_cold, 127.5 at ff_hot, 83.5 at sf_cold and 74.3 at fs_hot, against
  90 mV (108.4 mV at ss_cold on the schematic).
* The whole-macro decks stopped at once, because their node sets name the schematic column's inner
  nodes (xcol0.xleg.xper.wselb), which the extracted netlist calls xcol0.xleg_xper_wselb. With the
  names translated by hand, the run at 0.7 V went through, and the macro measurement then failed
  for the same reason on the cells' nodes (xcol0.xleg.xc0.q). The run at tt stopped at 1,466 ns with
  "timestep too small", naming xmac.xheader.weakb, the first node in equation order.

So the deck generator and the macro measurement need the extracted column's names, the stop at tt
needs its cause found, and the split needs the wire estimates and the replica revisited, before
the key can go into the configuration.

The extracted column in the macro's benches
-------------------------------------------

The layout key now stands in the configuration, so the macro, power-down, column_read and
sense_offset benches simulate the column's extracted netlist. What it took, each step measured with
``signoff sim signoff/crossvt7.toml BENCH --corner C`` on the extracted column:

* **Coupling inside the differential pairs.** The read pair's halves ran on neighbouring rows and
  coupled by 3.23 fF, the bitlines by 2.24 fF. A coupling between the two halves of a pair counts
  twice against their difference, so grounded shield rows now run between bl and blb and between
  rdl and rdlb. The coupling fell to 0.69 and 1.04 fF (the rest of the latter lies in the array), and
  the column bench's split rose from 260.4 to 295.5 mV at tt and from 162.7 to 189.0 at ss_cold.
* **An offset drawn into the sense amplifier.** sense_offset now holds the extracted column (its
  bitlines set through 20 kohm, word lines off) instead of the schematic amplifier. Its nominal
  offset at tt was -8.4 mV against 0.1 on the schematic: latch node a ran beside preb, which
  switches, and carried 7.86 fF against b's 7.00. With preb moved one row away, a and b carry 7.30 and
  7.20 fF and the nominal offset was -5.6 mV (-4.4 at 0.7 V). Once set, reset and tail were kept off
  the rows beside saeb, sae and preb (below), set came to couple 0.71 fF into b against reset's
  0.22 fF into a, and the nominal offset is -7.4 mV at tt. It stays in the figure and is not
  trimmed; the sigma over 50 samples at ff_hot was 10.75 mV before that last change.
* **A slow output.** At ss_cold the output followed SAE 7.1 ns later against 2.3 on the schematic.
  A trace of the nominal column_read run showed b falling 0.9 ns after SAE and set rising 3.2 ns
  after that: set runs about 9 fF of wire from the set gate, left of the latch, to outb's gate at the
  far right, through three series PMOS of 0.45 um. At 0.9 um the output comes 2.0 ns sooner
  (out_ns 18.41 to 16.36 ns at ss_cold). Moving the output latch next to the set gate only moves the
  long wire to reset or to out, because the latch nodes must stay short.
* **Nets kicked past the rails.** A macro run at ss_cold and 0.7 V stopped in a read, right as SAE
  rose (below). Its trace showed the latch's tail, which floats until SAE, at 0.74 V before SAE and
  0.86 V as it rose, on a 0.7 V supply: 0.93 fF of its 2.57 fF of wiring coupled it to sae and
  0.52 fF to preb, on the neighbouring rows. set, beside saeb over 15 um, dipped to -52 mV. The row
  allocator now keeps tail off the rows beside sae and preb, and set and reset off the rows beside
  saeb: tail carries 1.24 fF (0.25 to sae) and set couples 1.20 fF to saeb instead of 3.68.
* **The write pair.** The write driver sat past the sense amplifier, so the write pair ran over it:
  21.7 and 24.0 fF. The driver now sits left of the array's bitline drops and supply lines, and the
  pair carries 17.9 and 13.5 fF, most of it beside the driver's own enable lines.
* **The replica.** With the drawn load the least split of 30 samples at ss_cold was 69 mV. A larger
  replica wire (2 to 6 fF, a quarter of the drawn bitline and read pair) moved SAE by only 0.06 ns
  and the least split to 76 mV, because the replica bitline's own fall is a small part of the delay
  to SAE. Nominal column_read runs at ss_cold, fs_hot and tt with kread 4, 6, 9 and 12 gave splits of
  81.6, 101.8, 148.9 and 181.5 mV at ss_cold: more read cells load the replica word line and so
  delay SAE. kread is now 12. With the drawing as it now stands, the least read-pair split of 30
  samples is 153.4 mV at tt, 121.9 at ss_cold, 202.8 at ff_hot, 137.3 at sf_cold and 144.7 at
  fs_hot (bitlines 156.0, 124.6, 208.0, 138.7 and 151.1).
* **Names.** The extracted netlist is flat inside the column (xcol0.xleg.xper.wselb is
  xcol0.xleg_xper_wselb). signoff maps the names of a deck's own top-level instance, but not those
  inside the array, which the whole-macro decks include, so gen_benches.py now writes the extracted
  names for the node sets, the cells' initial states and the saved cell nodes, and the schedules list
  each cell's q and qb as simulated.
* **Estimates.** The column's own bitlines lost their 8 fF estimate. The undrawn legs' bitlines
  take the drawn leg's 14 fF, and cell_write's bitlines and write pairs the drawn figures (14 fF and
  18 fF, plus 3 fF for the pairs' run across the other legs). The energy bench still simulates a
  schematic copy of the column with split supplies, so its figures are not those of the drawn column.

Read energy with the drawn column
---------------------------------

The first macro run at tt with the extracted column (``signoff sim signoff/crossvt7.toml macro
--corner tt`` on the drawing before the sense amplifier's rows were kept apart) read right, with an
access time of 8.45 ns, but took 567.9 fJ a read against the limit of 400 fJ and 397.5 fJ on the
schematic. The energy bench cannot split this by block yet, because it needs a supply pair for each
block and the extraction has one. Counted from the extraction of each drawn column, the wiring of
the nets that switch in a read is about 10 fF on preb, 4.5 on sae, 5.6 on saeb, 7.3 and 7.2 on the
latch nodes, 7.6 on set or 3.8 on reset, 2.8 or 3.3 on abar or bbar and 1.2 on the tail. Weighted by
how far each swings in a read, that is about 39 fF a column, or about 100 fJ a read at 0.8 V over
the four bits (an estimate from the capacitances, not a measurement). The rest comes from the bitlines: each leg now carries the
drawn 14 fF of wire against 8, and SAE fires later (kread 12) to keep the split. The drawn sense
amplifier is one row of 61 slots, 25 um long, so every one of its nets runs far; a folded amplifier
over the width of four columns, a shorter preb run and a smaller bitline swing are the next steps.
The row stays open in ``signoff/pending`` with this figure.

The macro run stopped at ss_cold
--------------------------------

With the extracted column the tt runs at 0.8 and 0.7 V ran through with no error, but every run at
ss_cold stopped with "timestep too small" (``signoff sim signoff/crossvt7.toml macro --corner
ss_cold``, which also runs 0.7 V): at 0.75 V at 1,074 ns in a read of word 15, at 0.7 V at 931.8 ns
in a read of word 0. Each stop falls in a read, between SAE's rise and the output's switch. The node
that ngspice names, xmac.xheader.weakb, is only the first in equation order.

A copy of the 0.7 V deck that saves the sense amplifiers' nodes and ends at 940 ns stopped at the
same 931.786 ns. Its last accepted steps were 1.6 and 1.07 ns long, the first of them across SAE's
rise: between two accepted points the tail went from 0.73 to 0.86 V and then to 0.24 V. The PSP
devices have no Newton limiting, so one iteration that runs far from the last good point ends the
run (R15 of the design review).

Tying the latch's dummy gates to VSS (they were floating poly, which signoff holds with 1e15 ohm)
moved the 0.75 V stop to 1,324 ns. Keeping tail, set and reset off the rows beside sae, preb and
saeb moved it to 2,873.8 ns (a read of word 37, 13.8 ns after the edge, with steps of 0.1 to 0.3 ns
before it) and the 0.7 V stop to 1,181 ns. Each change of the coupling inside the amplifier moves the
stop and none has removed it yet.
The clean-clone CI run of commit a0bc54e stopped at the same 2,873.8 ns, so the stop is repeatable.
Three copies of the ss_cold runs with tighter step control (charge tolerance 0.25 fC, reltol 5e-4,
trtol 3) were started and then stopped by us before they ended, to leave the machine to that CI run;
they gave no result. The next attempts are in the circuit: the amplifier's coupling, and what a
Newton step across the latch's firing does to its floating tail.

cell_write's precharge between writes
-------------------------------------

In the clean-clone CI run of commit a0bc54e, 168 of the 200 cell_write runs at ss_cold gave no
figure: the bench's own check found a bitline at 0.714 to 0.729 V, against at least 0.73 V, when its
second or third judged write began. The bitlines now carry the drawn 14 fF of wire instead of 8, and
the bench gave its precharge 6 ns between writes. It now gives 9 ns, which 40 samples at ss_cold
passed with every write row at 0. The macro itself leaves the rest of a 50 ns cycle for precharge.
The nominal cell_write runs at tt, ss_cold and sf_cold that we ran before that CI run passed the
check, so the shortfall showed only under mismatch.

The write select came up after the word line
--------------------------------------------

A write through the drawn column at ss_cold left the cell unchanged. We cut a seven-cycle deck from
the macro bench's generator (from the idle state: writes of words 0 and 17, a read, a write of word
0, two reads; extracted column) and ran it at each corner. The deck is not kept in the project. WEN
was one NOR2 with 1.2 um stacked PMOS driving the four write drivers' enables and the four select
NAND2s, and each WSEL a 0.6 um PMOS. At ss_cold WSEL0 reached 90% of VDD 20.3 ns after the edge and
WL its 50% at 8.3 ns, so the select trailed the word line by 11.9 ns and the write pair reached the
bitline only as WL closed. Select 1, on the schematic legs, wrote its word of 0 at 1.25 T1, in phase 2.

The enable and selects are now the block ``wrsel`` inside ctrl. A NOR2 of aclkb and wrb (3.2 um
stacked PMOS) feeds the four select NAND2s and a two-stage buffer for WEN, and each WSEL has a
4.8 um PMOS. A first cut with 2.4 um gave a lead of 2.20 ns at ss_cold but only 0.26 ns at tt on
select 0 against 1.21 ns on select 1. The drawn select line sat at 0.70 V for 0.5 ns while the write
pair and the bitline fell under the mux: the mux channels and the extracted wire's coupling to BL,
BLB, WDL and WDLB (5.3 fF a column) drew, by our estimate, about 40 fC near the top of its rise, and the 2.4 um PMOS
was then in its linear region. With the final sizes the short deck gives a least lead of 1.21 ns at
tt, 2.77 at ss_cold and 0.57 at ff_hot, and every write of 0 flips in phase 1, at 0.24, 0.33 and
0.15 T1. A write of 1 still finishes in phase 2 (1.08 to 1.10 T1), as the write assist intends.

At the end of a write, WEN fell 2.1 ns after acc at ss_cold, and precharge, which followed acc
after two gates, fought the write driver through the open mux. Precharge now waits for WEN to
fall (its first gate is a NOR2 of acc and wen). cell_write then found a bitline at 0.704 V when its
next write began 9 ns later, so its writes are now 12 ns apart. The macro leaves more than 25 ns.

cell_write now takes its precharge, WEN and WSEL from copies of ctrl's gates and ``wrsel`` on a bench
acc, with each judged word line placed as long after acc as wlgen's in the macro. Nominal ``signoff
sim`` runs of cell_write at 0.75 V gave its four rows 0 at all five corners, with a WSEL lead of
1.19 ns (ff_hot) to 3.46 ns (ss_cold). The clean-clone CI run of commit 575186f gave them 0 in 200
samples at each corner. The copies of ctrl's gates in cell_write and column_read must follow ctrl
when it changes. The macro bench prints the least lead across its writes (wsel_lead_ns, the row
write_select_lead) and the latest flip of a write of 0 against T1 (write0_flip_t1).

The macro run at ss_cold stopped as the sense amplifiers fired
-----------------------------------------------------------------

This continues "The macro run stopped at ss_cold" above. We first held the latch's tail at VDDP
between reads with a 0.15 um PMOS on sae, since the tail had floated there. The macro at ss_cold
then stopped at 1,174.5 ns at 0.75 V and at 3,332.1 ns at 0.7 V, again in reads and as SAE rose
(``signoff sim`` of the macro bench, before precharge waited for WEN). With the present ctrl, the
deck as it was (0.5 fC, a 2 ns ceiling) ran through at 0.75 V with errors 0 and stopped at
1,132.3 ns at 0.7 V. A copy with a 0.25 ns ceiling stopped at 2,774.7 ns at 0.75 V, 14.7 ns into a
read, after three steps at the ceiling.

A copy of that run which saved the sense amplifiers' nodes stopped at the same instant and shows
what happens. SAE rises slowly at ss_cold, from 0.04 to 0.67 V in the last 1.4 ns. While it
passes between the tail PMOS's threshold and the tail NMOS's, neither holds the tail. The tail is
pumped to 0.83 V through both gates' overlap, and the latch nodes go to 0.76 V. Inside the set and
reset NOR3s, whose stacked PMOS are all off between reads, the internal node reaches 0.93 V, about 180 mV
above VDD. Then the tail NMOS turns on and the latch fires inside one 0.25 ns step. The PSP devices
get no Newton limiting, and ngspice retries a failed step from the failed iterate, so the run ends.

The whole-macro decks now hold the step to 0.2 ns and take a charge tolerance of 2 fC. The macro
ran to its end at all five corners with errors 0, and at tt at 0.7 V as well (nominal ``signoff
sim`` runs of a copy of the macro deck that differs from the committed one only in its comments,
and again in the clean-clone CI run of commit 575186f).
At ss_cold at 0.75 V it took 84,003 Newton iterations,
against 119,811 for the old step control at the same corner. The access time there is 20.60 ns.
Powerdown ran through at all five corners in that CI run. The next step is in the circuit, with the redrawn sense
amplifier: a sharper SAE edge and a tail that is released only once the tail NMOS conducts.

At ss_cold and 0.7 V, outside the specification, the run now goes through, but every read is
counted wrong (402 errors, no cell wrong at the end; a nominal ``signoff sim`` run of the same
copy at 0.7 V). The reads are right but late: the word line rises 13.4 ns after the edge, against
8.9 ns at 0.75 V in the seven-cycle deck, and Q settles about 31 ns after the edge,
after the bench's strobe at 25 ns. At 20 MHz the data would still be valid before the next edge.
