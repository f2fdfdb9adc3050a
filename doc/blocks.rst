Blocks and their ports
======================

Each block is one subcircuit in ``spice/``, named as its file. Supplies come last in every port
list. VDD is the always-on supply, VDDP the periphery supply behind the header, and VSS ground.
Every PMOS in the periphery has its n-well on VDD, so gates from ``spice/gates.sp`` take the
source supply and the n-well as separate ports (``vp vb vss``).

Buses are written out bit by bit with the bit number appended (``wl0`` to ``wl15``).

.. list-table::
   :header-rows: 1

   * - Block
     - Ports, in order
   * - bitcell7t
     - bl blb wl wlrb vdd vss
   * - legperiph (in colleg)
     - bl blb preb rselb wsel rdl rdlb wdl wdlb vdd vddp vss
   * - colleg
     - bl blb wl0..wl15 wlrb0..wlrb15 preb rselb wsel rdl rdlb wdl wdlb vdd vddp vss
   * - senseamp
     - rdl rdlb preb sae iso out vdd vddp vss
   * - wrdriver (in column)
     - d wen wdl wdlb vdd vddp vss
   * - column
     - bl blb wl0..wl15 wlrb0..wlrb15 preb rselb wsel rdl rdlb wdl wdlb sae wen iso out d vdd vddp vss
   * - rowdec
     - a2 a3 a4 a5 wlen wp1 iso wl0..wl15 wlrb0..wlrb15 vdd vddp vss
   * - wlgen
     - aclk wr iso wlen wp1 sae done vdd vddp vss
   * - ctrl
     - clk cs we a0..a5 d0..d3 iso done so0..so3 aclk wr preb rselb0..rselb3 wsel0..wsel3 wen
       ar2..ar5 dr0..dr3 q0..q3 vdd vddp vss
   * - wrsel (in ctrl)
     - aclkb wrb s0..s3 wen wsel0..wsel3 vdd vddp vss
   * - header
     - psw_weak_n psw_n vddp vdd vss

Signals
-------

.. list-table::
   :header-rows: 1

   * - Signal
     - Meaning
   * - aclk
     - access clock, high from the CLK edge of a selected cycle until done
   * - wr
     - registered WE, valid while aclk is high
   * - preb
     - precharge of bitlines, data lines and replica on while low (low whenever aclk and wen are
       both low, so that it starts only once a write's driver is off)
   * - rselb[s], wsel[s]
     - read mux (active low) and write mux (active high) of column select s, only while aclk is high
   * - wen
     - write driver on, aclk and wr, decoded in wrsel from aclkb; it and the selected wsel are up
       at least 0.5 ns before the word line
   * - rdl, rdlb
     - read pair of a bit: the PMOS read mux joins the selected BL and BLB to it and to the sense
       amplifier
   * - wdl, wdlb
     - write pair of a bit: the write driver drives it, and the transmission-gate write mux joins it
       to the selected BL and BLB
   * - ar2..ar5, dr0..dr3
     - registered row address and write data
   * - wlen
     - word-line enable, high from aclk until sae in a read or the end of phase 2 in a write
   * - wp1
     - high during phase 1 of a write; the selected row's WLRB is low while it is high
   * - sae
     - sense enable, a read only; it also ends the word line
   * - done
     - short pulse after sae (read) or after the word line falls (write); resets aclk
   * - so[b]
     - sense amplifier output latch of bit b, on VDDP; reset to 0 by iso
   * - iso
     - isolation (VDD domain): word lines clamped low, WLRB held high, ctrl, wlgen and the output
       latches reset, precharge on

Bit b with column select s sits in column 4b + s; the row is A[5:2] and the select A[1:0]. A write
of 0 drives BL low, a write of 1 drives BLB low, and the cell's Q node follows BL.

Input timing
------------

Every input pin is sampled at the rising edge of CLK. CS and WE pass through latches that are
transparent only while CLK is low, and these latches gate the access clock and the write clock of
the data registers. A CS that rises while CLK is still high therefore waits for the next edge and
never starts an access in the middle of a cycle.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - hold of CS, WE, A and D after the rising edge of CLK
     - 2 ns
   * - setup of CS, WE, A and D to the rising edge of CLK
     - not characterised yet

The whole-macro benches change every input 2 ns after the rising edge, at the hold time, so every
input is then stable for 48 ns before the next edge. The setup time has not been simulated.
