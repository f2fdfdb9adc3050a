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
NMOS gate capacitor of the same value while this was being chased.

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
a read. The cause is not removed yet, and the row stays pending with this reason.

cell_write stops in one sf_cold sample, and a short phase 2 fails in three
--------------------------------------------------------------------------

In the clean-clone ``.ci/run`` of commit 37efe46, cell_write sample 147 at sf_cold stopped with
"timestep too small" at 74.2 ns, 0.4 ns after the word line rose in the third judged write, and
gave no figure. The bench stopped the same way in sample 103 at sf_cold before the replica word
line changed. In the same run a write of 1 with phase 2 cut to 60% failed in ss_cold samples 29 (3
cells) and 181 and in sf_cold sample 181, where the measured T2 was 1.37 to 1.68 ns instead of
about 3 ns. Neither cause has been found in this session; both rows stay pending. The next steps
are to find what shortens T2 in those samples (the phase-2 chain or the word-line fall) and to
run sample 147 alone with the step history printed.
