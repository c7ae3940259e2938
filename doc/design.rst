Ebbs design note
================

Ebbs cells sit on a row of their own and are drawn by Tcl procedures in batch
Magic. Each cell is given by its topology, its sizing and a placement of its
devices in diffusion chains.

Row
---

We keep the row numbers in one template, which the generators, the implant
step, the LEF writer and the sizing bounds all read. The band heights and
spacings are derived there from the kit's layout rules, and a template whose
derived numbers break a rule does not load.

=============================  ==============================================
item                           value
=============================  ==============================================
height                         4.62 um, 11 Metal1 tracks at 0.42 um
site                           EbbsSite, 0.48 um wide
Metal2 tracks                  x = 0.24 um + k x 0.48 um
rails                          VSS at the bottom, VDD at the top, Metal1
                               0.44 um wide, centred on the cell edge
NMOS band                      y = 0.33 to 1.46 um (1.13 um)
PMOS band                      y = 2.74 to 4.29 um (1.55 um)
NWell and pSD edge             y = 2.10 um
NWell top                      4.93 um (NW.c above the cell top)
overhang past the cell sides   NWell 0.205 um, pSD 0.075 um
signal pin tracks              2 to 9
=============================  ==============================================

NMOS diffusion is placed against the VSS rail and PMOS diffusion against the
VDD rail. The rail-side band edge is 0.33 um from the row edge rather than the
0.27 um of the poly end cap, because the contact strip of a diffusion must
keep M1.b from the rail. On the gap side the NMOS band ends 0.22 um (Cnt.e
plus half of Cnt.a) below track 4 and the PMOS band as far above track 6, so
that gate contacts on those tracks leave track 5 free between them. The 1.28 um
gap holds NW.c and NW.d with the well and pSD edges in its middle, and a
wiring allowance for gate contacts and one Metal1 track. A device narrower
than its band leaves more of the gap free, and its gate contact may then sit
on any track between the two diffusions.

The pSD band is one rectangle over the full cell width from the well edge to
the cell top. A KLayout step adds it to the GDS after Magic writes the cell,
to avoid pSD notches between abutted cells, and the GDS is therefore the view
that sign-off judges.

A PMOS diffusion may sit half of Act.b from the cell side. The NWell and the
pSD band are drawn past both sides by NW.c and pSD.c less half of Act.b,
which encloses such a diffusion inside the abutted neighbour, where the wells
and implants of the two cells merge.

Signal pins are Metal1 bars, each long enough to land Via1 on two Metal2
tracks. All other Metal1 and every Metal2 strap are covered by OBS in the
LEF.

Placement
---------

We place gates at the kit's rule pitch inside a diffusion chain. Only the
cell edges and the Metal2 straps are on the site grid. Every diffusion keeps
half of Act.b from a cell edge, which lets cells abut in any order and flip.

=====================================================  =====  ==========================
spacing                                                um     from
=====================================================  =====  ==========================
gates with a contact between them                      0.51   Gat.a + 2 Cnt.f + Cnt.a
gates of equal width in a series stack                 0.31   Gat.a + Gat.b
gates of unequal width in a series stack               0.43   Gat.a + Act.c + Gat.d
dogbone pair (two devices under 0.30 um, one contact)  0.57   Gat.a + 2 (Gat.d + Cnt.c)
                                                              + Cnt.a
diffusion break                                        0.21   Act.b
gate-contact heads of neighbouring columns, one track  0.48   head + Gat.b
heads on neighbouring tracks                           0.435  Gat.b corner to corner
head to the next gate                                  0.395  head / 2 + Gat.b + Gat.a / 2
contact to gate where a Metal1 wire passes the heads   0.39   pad + M1.b + M1.a / 2
strapped contact off its Metal2 track, at most         0.095  0.51 - pad - M1.b - Via1 pad
=====================================================  =====  ==========================

A gate-contact head is 0.30 um across (Cnt.a + 2 Cnt.d). The pad is the
half-width of the Metal1 over a contact (0.13 um), and the Via1 pad the
half-width of the Metal1 under a Via1 (0.105 um).

Every Metal2 strap and its Via1 sit on a Metal2 track, and the Via1 procedure
refuses an x off a track. The contact under a strap may stay up to 0.095 um
off the track, where the Metal1 joining the two still keeps M1.b to the next
contact strip. Further off, the contact moves and the diffusion takes up the
difference. Joints of one net in both chains share a strap where they can.

A chain is written as nets and devices in turn, left to right, and a net
between two devices is their shared diffusion. A net without a mark is a
contacted joint. The marks are:

- ``~`` an uncontacted joint inside a series stack
- ``*`` a contact under a Metal2 strap
- ``+`` a contact far enough from its gates for a Metal1 wire to pass their
  gate-contact heads
- ``|`` a diffusion break

For example, ``VSS MDN1 ~nd MDN2 *dg MWN`` is the data NAND stack followed by
the master write gate on a strapped ``dg`` joint. Each cell also lists its
columns (the devices whose gates share one x) and the track of each gate
contact. An NMOS and a PMOS gate of one column on the same net are joined in
poly, and split gates need a contact each. Neighbouring columns are spaced so
that their gate-contact heads keep Gat.b.

A Metal1 wire may run over a band on a track that its devices reach, where
the cell declares it before its chains (``pass pmos 8 dg MXP4 MXP5``: dg on
track 8 over the PMOS between those two gates). The contact strips of other
nets there are drawn M1.b short of the wire, and their diffusion keeps the
device's width. A strip must still hold one contact, and the build fails
where it cannot.

The loader refuses a chain with a joint that is not a terminal of the devices
beside it. It also refuses an uncontacted joint on a net that a port or any
other terminal reaches, because nothing could be wired to it.

Devices come from the kit's Magic generator as single fingers with the gate
contact on the gap side only, via coverage 0 and ports off. Each is drawn in a
scratch cell and flattened into place with its source and drain removed,
because the chains paint their own joints. The channel is then trimmed to the
sized width at its rail-side edge, keeping the Gat.c end cap, because the
generator rounds the width to 0.01 um. Where a joint narrows, the wider device
keeps its full width for Act.c (0.23 um) from its gate. Devices under 0.30 um
get dogbone pads at their contacts, Gat.d from the gate.

Flip-flop topology
------------------

DFFR_X1 is a rising-edge D flip-flop whose RESET_B low clears Q. It is a
master-slave pair of static latches with transmission-gate writes and one
local clock inverter pair. The master loop has an unclocked weak keeper that
the write must overpower, and the slave loop has a clocked feedback.

========================  ======================  ==============================
stage                     devices                 function
========================  ======================  ==============================
clock inverters           MCN1, MCP1, MCN2, MCP2  clkn = !CLK, clkp = !clkn
data gate                 MDN1, MDN2, MDP1, MDP2  dg = !(D & RESET_B)
master write gate         MWN, MWP                dg to m1 while CLK is low
master forward inverter   MFN, MFP                m2 = !m1
master keeper             MKN1, MKN2, MKP1, MKP2  m1 = !(m2 & RESET_B), weak
slave write gate          MSN, MSP                m2 to s1 while CLK is high
slave forward gate        MLN1, MLN2, MLP1, MLP2  s2 = !(s1 & RESET_B)
slave feedback            MBN1, MBN2, MBP1, MBP2  s1 = !s2 while CLK is low
output                    MQN, MQP                Q = !s2
========================  ======================  ==============================

With RESET_B low the write gate passes a 1 into m1, which is the value the
keeper NAND holds during reset, and reset does not fight the keeper. The
storage nodes m1, m2, s1 and s2 are labelled in the layout for the benches.

The sizing loop may change widths but not the topology. The PMOS of the clock
inverters and of the master write gate are 1.5 times their NMOS width, and
the Q driver keeps the kit cell's output widths (0.74 um NMOS, 1.12 um PMOS).
The free widths are:

==============  =====================================  ============
width           devices                                range (um)
==============  =====================================  ============
``clk``         MCN1, MCN2 (MCP1, MCP2 at 1.5 times)   0.15 to 0.74
``write``       MWN (MWP at 1.5 times)                 0.15 to 0.74
``keeper_n``    MKN1, MKN2 (series stack)              0.15 to 0.42
``keeper_p``    MKP1, MKP2                             0.15 to 0.42
``back_n``      MBN1, MBN2 (series stack)              0.30 to 0.42
``back_p``      MBP1, MBP2 (series stack)              0.15 to 0.42
==============  =====================================  ============

``back_n`` starts at 0.30 um because a narrower slave feedback NMOS takes a
dogbone pad, which moves the NMOS s1 contact off the Metal2 track that also
reaches the PMOS s1 contact. With ``back_p`` at 0.30 um (the start width of
SDFFR_X1 and EDFFR_X1, and of DFFR_X1 before the feedback sweep), the s1
strap's Via1 then lands 0.48 um from the PMOS contact, and Magic counts 3
DRC errors in DFFR_X1 and 2 in SDFFR_X1 and EDFFR_X1 (builds at 0.15 and
0.27 um while the feedback sweep was written). In DFFR_X1 both widths
together at 0.15 to 0.27 um drew cleanly in a first run of the sweep. A jog of the s1 strap would open the rest of
the range (``plan:slave-strap``).

The columns run left to right through the clkp inverter, the clkn inverter,
the data NAND, the master write gate, the keeper, the master forward inverter,
the slave write gate, the slave feedback, the slave NAND and the output
inverter. The slave write gate takes two columns, because its NMOS and PMOS
gates are on opposite clock phases. The NMOS chain breaks only after the
clock inverters and before the output inverter, with the stacks on
uncontacted joints (nd, nk, nfn, ns). The PMOS chain breaks after the clock
inverters and after the keeper, and runs unbroken from the master forward
inverter to the output. The nets clkp, clkn, dg, m1, m2, s1 and s2 each cross
from the NMOS to the PMOS chain on a Metal2 strap.

Each gate contact sits on the track of its own net's wire:

=====  ==============================================================
track  nets
=====  ==============================================================
3      D pin, m1 to the forward inverter, s1 to the slave NAND
4      clkn, from the clock inverters to the slave feedback
5      CLK pin, RESET_B from the data NAND to the slave NAND, Q pin
6      clkp, from its strap to the slave feedback
7      m2 to the keeper, s2 to the slave feedback and the output
8      dg and m1 between their PMOS contacts
=====  ==============================================================

The clock phases switch in opposite directions, which makes their coupling
count up to twice, so they are kept apart with RESET_B between them.

Scan and enable flip-flops
--------------------------

SDFFR_X1 and EDFFR_X1 keep the master, slave and output of DFFR_X1 and
replace its data NAND with a static mux gate. RESET_B sits in that gate after
the mux, so that SCD and the hold branch are gated like D and nothing is
written against the keeper during reset:

=========  ===============================================  ==================
cell       mux gate                                         select inverter
=========  ===============================================  ==================
SDFFR_X1   dg = !((D & !SCE | SCD & SCE) & RESET_B)         sceb = !SCE
EDFFR_X1   dg = !((D & DE | s1 & !DE) & RESET_B)            deb = !DE
=========  ===============================================  ==================

The hold branch of EDFFR_X1 reads the slave storage node s1, which carries
the value of Q. The NMOS side has a select device at VSS and a data device
above it in each branch, and RESET_B (MXN5) between the branches and dg,
which makes two graded stacks of three that share MXN5. The PMOS side is the
dual network: MXP5 alone from VDD, or one of the branch selects or data
inputs (SCE or SCD, deb or s1) in series with one of the others (sceb or D,
DE or D). We use the dual rather than the two tristate branches of the kit's
scan flip-flop, because the dual pairs the same inputs on both sides (D with
sceb, SCD with SCE). Each column then has one gate net, and no gate crosses
from one column to another.

A mux writes the master through three NMOS or two PMOS in series, where the
data NAND of DFFR_X1 uses two NMOS or one PMOS. In schematic transients of
SDFFR_X1 run while the cells were drawn (that bench is not kept), with the
keeper that DFFR_X1 then had (0.30 um), a mux NMOS width of 0.42 um did not
write a 1 at tt, and 0.55 um did not write a 1 at sf. Both cells therefore
take ``mux_n`` at 0.55 um and the keeper at 0.20 um, and their mux PMOS
(``mux_p``) at 1.00 um for the reason below. The free widths and their
ranges are those of DFFR_X1.

Mux pull-up
~~~~~~~~~~~

Storing a 0 through the mux raises m1. With the other mux input at 1 only
one PMOS branch conducts, so dg is pulled up through two PMOS in series
(MXP1 and MXP4, or MXP2 and MXP3) and then through the master write gate,
against the keeper's two-high NMOS stack. That ratio is worst with slow
PMOS at a low supply and a low temperature, so the mux PMOS (MXP1 to MXP5,
``mux_p``) are 1.00 um wide. At that width this write and the opposite one
(m1 from 1 to 0 through the NMOS stack against the keeper PMOS) have about
the same margin at tt, and wider PMOS would add input and dg capacitance
for little. Track 7 would stop them at 1.16 um. The ``CELL_writes`` rows
hold every write at tt and ss over the supply and temperature range and in
100 mismatch samples at each.

The ``signoff run signoff/ebbs.toml`` of 2026-12-24 on the tree committed
as c4df9bc gives for both cells:

=============================  ===================  ===================
figure                         SDFFR_X1             EDFFR_X1
=============================  ===================  ===================
write margin, tt / ss (VDD)    0.168 / 0.192        0.168 / 0.192
slowest write, tt              184 ps               206 ps
slowest write, ss, -40 C,      486 ps               513 ps
1.08 V
slowest write over 100         241 / 418 ps         291 / 546 ps
mismatch samples, tt / ss
setup, tt / ss                 372 / 630 ps         294 / 503 ps
clock-to-Q, tt / ss            243 / 391 ps         304 / 492 ps
energy at 10% activity,        27.51 / 22.17 fJ     28.77 / 23.18 fJ
tt / ss
=============================  ===================  ===================

The slowest setup of both cells is that of a rising D. In EDFFR_X1 the
slave node s1 also carries the gates of the hold branch (MXN4 and MXP2),
which adds to its clock-to-Q.

A falling D is slowed when the other mux data input is 1 (SCD for
SDFFR_X1, and s1 for EDFFR_X1, which is always 1 when Q falls), because the
second branch then hangs its inner node on dg. In characterisation runs at
tt on development builds of a67d113 (not kept), a forward inverter of
0.74 um NMOS and 0.68 um PMOS, in place of 0.42 and 0.63 um, shortened that
setup from 1.09 to 0.79 ns in SDFFR_X1 and from 0.92 to 0.66 ns in
EDFFR_X1, with the setup of a rising D 0.02 ns longer and clock-to-Q
within 3 ps. Both cells start with the wider forward inverter.

The mux columns are placed in the order of the table below, so that each
NMOS stack runs on uncontacted joints and the PMOS pairs share their
contacts. Both chains break between the first branch and the select
inverter.

==========  ========================  ========================
column      SDFFR_X1 gate             EDFFR_X1 gate
==========  ========================  ========================
MXN1, MXP3  sceb                      DE
MXN2, MXP4  D                         D
MEN, MEP    SCE (inverter)            DE (inverter)
MXN3, MXP1  SCE                       deb
MXN4, MXP2  SCD                       s1
MXN5, MXP5  RESET_B                   RESET_B
==========  ========================  ========================

The mux nodes nx (NMOS) and z (PMOS) each join contacts on both sides of the
break. SDFFR_X1 places its clock inverters between the mux and the master
write gate, so that clkn and clkp do not cross the mux. Its dg runs over the
mux on track 8, crosses the clock inverters on track 7 to the write gate,
and RESET_B crosses them on track 5. EDFFR_X1 has one more long wire, s1
from the slave to the hold branch, which needs a track over the master. Its
master keeper takes its gate contact on track 8 and m2 runs there above the
keeper and the forward inverter, which leaves track 7 free for s1. Its
clock inverters sit at the right end, beyond the output, so that s1 does
not cross them, and its Q drains are joined by a Metal2 strap under the
clock wires.

=====  =================================  =================================
track  SDFFR_X1                           EDFFR_X1
=====  =================================  =================================
3      nx, m1, s1                         nx, m1, s1
4      sceb, clkn                         deb, clkn
5      SCE pin, RESET_B, Q pin            DE pin, RESET_B, Q pin, CLK pin
6      D and SCD pins, CLK pin, clkp      D pin, s1 at the hold gate, clkp
7      z, dg, m2, s2                      z, s1, s2
8      dg, m1 between PMOS contacts       dg, m2
=====  =================================  =================================

In both cells z runs on track 7 and dg on track 8 over the mux PMOS, which
reach below track 8 (section Mux pull-up). The contacts of z and VDD under
the dg wire are drawn short of it, and z reaches track 7 through straps. In
EDFFR_X1 track 8 also runs over the keeper and the master forward inverter,
which it holds to at most 0.68 um. The mux and forward inverter widths are
not free widths yet, and the keeper's range ends at 0.42 um.

Write margin and hold strength
------------------------------

An unclocked keeper saves clock energy only while every write still
overpowers it, and a latch must still hold its node when the keeper is
small. Each flip-flop's ``CELL_margins`` bench (``tclsh tcl/bench.tcl
margins CELL``, tcl/margins.tcl) measures both on the extracted netlist. It
finds the latch loops from the topology file's ``latch`` lines: the storage
node, the forward gate's output (the keeper's input) and the write gate.
Switch-level settling from the pins then gives every write: each
combination of the nets in the write gate's input cone (the data pins, the
select pin, and the other latch's storage node where the mux reads it, as
EDFFR_X1's hold branch reads s1), with the level that the write path
drives.

**Write margin.** The loop is opened by a voltage source on one of its
nodes, in two copies of the cell per write, both at the write phase's clock
level. In the first the storage node is swept and the forward output read
(the forward curve). In the second the keeper's input is swept while the
write path drives the new value, and the storage node is read (the write
curve). The margin is the side of the largest square that fits between the
two curves on the old state's side of the diagonal, as a fraction of VDD:
positive when the old state is gone, and minus the largest lobe when it
survives. A single point with the keeper's input held at its old level
would be too pessimistic, because in the closed loop the keeper's input
gives way as soon as the storage node moves past the forward gate's trip
point. Every loop, write path and data value is measured, and the bench
prints the least with a line naming the loop, path and value.

**Hold strength.** With the latch opaque, a current into the storage node
is swept from 200 uA, which forces the stored level, through zero to
-200 uA in steps of 0.1 uA, until the node crosses VDD/2. Each loop and
stored level has a deck of its own, because a point that fails to converge
restarts ngspice's operating point, which would flip every other latch in
a shared circuit. The bench prints the least current with the loop and level.

tests/margins.test holds the readers and pickers to hand cases (the
square's side on known curves, a margin just past 0.1 VDD and a current
just past 19.7 uA on either side, the least in both orders, missing and
garbled curves). tests/writecheck.test compares the master's hold strength
of DFFR_X1 at ss with a hand estimate: until the pulled node reaches the
forward gate's trip point, about VDD/2, the keeper is fully on, so it can
hold about its saturation current at \|VDS\| = VDD/2, which one ``.op`` of
the keeper devices alone at the committed widths gives. In a run of
tests/writecheck.test on 2026-12-23, on the tree that brought the bench,
the master held a 1 with 20.4 uA against 22.9 uA of the keeper PMOS MKP1,
and a 0 with 20.4 uA against 22.0 uA of the keeper's NMOS stack, 0.89 and
0.93 of the estimate; the test requires a factor within 1.5 and fails an
estimate of twice or half the current.

Feedback sweep
~~~~~~~~~~~~~~

``make feedback-sweep`` (tcl/sweep.tcl) sweeps the feedback of each latch
loop as Kuo and Lou's *Low-Voltage CMOS VLSI Circuits* sweeps the domino
keeper (Section 4.2) and the DCVS cross-coupled load (Section 3.3.3): the
master keeper's ``keeper_n`` and ``keeper_p`` and the slave feedback's
``back_n`` and ``back_p``, in steps of 0.03 um over their free ranges, both
together over the part of their ranges they share and each alone with the
other at its committed width. Every point is built, extracted through
``signoff extract`` in its own folder, and measured by the margins bench at
tt, ss, sf and fs, one ngspice run per worker. reports/sweep/CELL.csv keeps
every figure of every point, reports/sweep/CELL.txt says per loop and mode
which widths meet both bounds and where each figure crosses its bound, and
doc/sweep_CELL.svg draws write margin against hold strength for each loop
and mode, one curve per corner, with the committed widths ringed. The
sweep asks for both bounds at all four corners, although the
specification's rows hold the write margin at tt and ss and the hold
strength at ss only.

The sweep of DFFR_X1 in reports/sweep/DFFR_X1.csv (2026-12-23, on b146d10
with the uncommitted changes that brought the sweep, 51 points, 156 s wall
and 1130 CPU-seconds on 8 cores) gives:

- Master loop: with both keeper widths together the write margin reaches
  0.1 VDD at 0.268 um at tt, 0.260 um at ss, 0.203 um at sf and 0.221 um at
  fs, and zero at 0.358, 0.333, 0.305 and 0.328 um. The hold strength at ss
  reaches 19.7 uA at 0.210 um. No keeper width meets both bounds at all
  four corners: at sf the write of D=1 (m1 from 1 to 0) against the keeper
  PMOS needs ``keeper_p`` at most 0.203 um, and the hold of a 1 at ss needs
  it at least 0.210 um. At tt and ss alone, 0.21 to 0.24 um meet both, with
  both widths together or with ``keeper_p`` alone.
- Slave loop: its feedback is clocked and off while the slave is written,
  so the write margin does not move with it (0.49 VDD at ss). Only the hold
  moves: the hold of a 1 at ss reaches 19.7 uA at ``back_p`` = 0.418 um,
  and meets the bound only at the top of the range, 0.42 um (19.81 uA).
  ``back_n`` holds a 0 with 26.7 uA or more from 0.30 um on.

DFFR_X1 therefore starts with ``keeper_n`` = 0.21 um, ``keeper_p`` =
0.22 um and ``back_p`` = 0.42 um. They were read off a first sweep of the
earlier start widths (all four at 0.30 um), which was not kept. At those
widths the least write margin was 0.043 VDD at tt and 0.023 VDD at ss (the
master, D=1), and the least hold 14.2 uA at ss (the slave holding a 1). The
kept sweep reads the same figures at ``keeper_p`` and at ``back_p`` of
0.30 um, because the write of D=1 fights only the keeper PMOS and the slave's
hold of a 1 only its feedback PMOS.
The keeper devices under 0.30 um take dogbone pads, which widen DFFR_X1
from 21 to 22 sites (48.79 um2), the most its area goal of 48.99 um2
allows. At the committed widths the figures of the sweep's own point are:

=======  =====================  ===================================  =============  =================================
corner   write margin (VDD)     least write                          hold (uA)      least hold
=======  =====================  ===================================  =============  =================================
tt       0.202                  master, D=0, m1 from 0 to 1          34.9           slave holding s1 at 1
ss       0.210                  master, D=1, m1 from 1 to 0          19.81          slave holding s1 at 1
sf       0.076                  master, D=1, m1 from 1 to 0          36.1           master holding m1 at 0
fs       0.115                  master, D=0, m1 from 0 to 1          31.9           slave holding s1 at 1
=======  =====================  ===================================  =============  =================================

The sf write margin is under 0.1 VDD. No row holds it, and it is listed
with the other skewed-corner figures (``plan:skewed-corners``).

The sweep of SDFFR_X1 in reports/sweep/SDFFR_X1.csv (2026-12-24, on the
tree committed as c4df9bc, 53 points, 397 s wall and 2845 CPU-seconds) gives, with both keeper widths together, a
master write margin of 0.1 VDD at 0.238 um at tt and 0.236 um at ss (zero
at 0.319 and 0.302 um), and a master hold of 19.7 uA at ss at 0.205 um, so
that the step at 0.21 um meets both bounds at tt and ss. At sf and fs no
keeper width reaches 0.1 VDD. The committed keeper, 0.20 um, holds 19.4 uA
(a 1) and 19.6 uA (a 0) at ss, just under the bound. The slave meets its
hold bound only at ``back_p`` = 0.42 um, as in DFFR_X1.

Below 0.30 um the keeper devices take dogbone pads, and in the kit's models
a two-high stack of 0.15 um NMOS carries more current than one of 0.18 um.
In the run of tests/writecheck.test named above, with VGS = VDD and VDS =
VDD/2 at tt, the stack carried 43.4 uA at 0.15 um, 41.0 uA at 0.18 um,
42.7 uA at 0.21 um and 54.6 uA at 0.30 um, so the narrowest keeper is not
the weakest.

Transient cross-check
~~~~~~~~~~~~~~~~~~~~~

tests/writecheck.test takes the zero of DFFR_X1's master write margin at ss
from the committed sweep, with ``keeper_p`` alone moving, rebuilds the
sweep's steps on either side of it, and writes D=1 through the closed loop
in one clock phase of 5 ns (100 MHz). Where a write still succeeds, it
then narrows the width at which it first fails to 0.005 um. A margin under
zero leaves the old state standing however long the phase, so the
transient must fail from the DC zero on, and it may fail sooner where the
write is too slow for the phase. In the run named above the DC zero lay at
0.333 um; the write succeeded at 0.33 um in 2.34 ns and failed at 0.36 um,
and it first failed at 0.335 um, 0.002 um past the DC zero.

Wide-keeper fault
~~~~~~~~~~~~~~~~~

tests/faults/wide_master_keeper.patch widens DFFR_X1's master keeper PMOS
from 0.22 to 0.42 um, the top of its range. In the sweep that point's write
margin is -0.035 VDD at tt and -0.049 VDD at ss, so the keeper holds m1 at
1 against a write of D=1. It is a ``[[fault]]`` entry of signoff/ebbs.toml
that the row ``dffr_x1_write_margin`` must catch. In the ``signoff run
signoff/ebbs.toml`` on the tree committed as ef21850 the faults check reported
it caught by that row, at -0.0488 VDD at ss.

Energy model
------------

Beside the simulated energy per cycle, the energy bench computes the
activity-capacitance model of Kuo and Lou's *Low-Voltage CMOS VLSI
Circuits*: E_model is the sum over the cell's nets of a_i C_i VDD^2. The
activity a_i counts the rises of net i per cycle in the same transient as the
simulated energy (a rise is a pass through VDD/2 after the net was last
below 0.4 VDD), weighted 0.9 clock-only and 0.1 toggling like the energy.
C_i is the net's extracted wiring capacitance (every Cw line on it) plus
the device capacitance on it at the model's operating point. The device
part is read from PSP103's operating-point variables in the same transient,
as the mean over clock high and clock low with D held at each level:

========  ==============================================================
terminal  PSP103 variables
========  ==============================================================
gate      cgg + cgsol + cgdol
drain     cdd + cgdol + cjd
source    css + cgsol + cjs
========  ==============================================================

cgg, cdd and css leave out the overlap and outer fringe, which PSP103
reports as cgsol and cgdol, so the sums add them back. A device that PSP103
runs reversed (sdint of -1) has its drain and source values swapped.
tests/emodel.test holds the model against a hand sum on a one-inverter case
and the capacitance of DFFR_X1's D net against a charge-over-swing run.

The model reads 0.84 to 0.86 of the simulated energy on the three
flip-flops at both corners, in the run at commit ef21850 that *Ebbs
flip-flops against the kit* names. In development runs made while the model
was written and not kept, nearly all of the shortfall of DFFR_X1 at tt (about
4.7 of 5.0 fJ) lay in the clock nets: the Miller charge of the clock
inverter's gate on CLK, short-circuit current in the clock inverters (about
1.3 fJ), and coupling between CLK, clkn and clkp, which switch in opposite
directions. A change that adds to those would take DFFR_X1 under the 0.8 of
its row first.

Sizing loop
-----------

DFFR_X1's widths are chosen by a pattern search on extracted netlists
(tcl/loop.tcl, ``make sweep``). Every width and taper of
cells/DFFR_X1/sizing.tcl is a free variable with its range in the topology
file, and the loop writes the sizing file from the point it chooses.

Variables
~~~~~~~~~

A series stack is two variables, its innermost width (the device farthest
from the rail) and its taper g in 0.5 to 1. Device k, counted from the rail
of a stack of n, is the innermost width times g^(k-n+1), so the device at
the rail is the widest and no device falls under the kit's 0.15 um. This is
the non-uniform stack scaling of Kuo and Lou's *Low-Voltage CMOS VLSI
Circuits* (Section 4.7). A stack may name the widest its rail device can be
drawn (``-max``). A point whose rail device is wider than that, or than its
band, lies outside the region. The search never evaluates such a point and
treats it as a wall.

Each range ends where the layout still builds with zero Magic DRC errors.
The ends were found by building DFFR_X1 at every 0.005 um of each width
alone and at each taper on its 0.0125 lattice, and then at the point with
every variable at its top end. That last build failed at the ends of the
single builds (10 Magic DRC errors, Cnt.e between gate heads on tracks 3
and 7 and the next column's wide diffusion, and M1.b at the track 7 wire),
so the tops of write, fwd_n, slave_write, slave_p and out_p and the keeper
stack's rail limit were lowered until it built clean:

==============  =============  ===============================================
variable        range (um)     limit
==============  =============  ===============================================
clk             0.15 to 0.75   single build (0.80 um fails)
data_n          0.15 to 0.70   rail device at most 0.70 um
data_p          0.15 to 0.70   PMOS under track 8, which carries dg
write           0.15 to 0.74   all-maximum build
fwd_n, fwd_p    0.15 to 0.65,  all-maximum build, single build
                0.15 to 1.15
keeper_n        0.15 to 0.42   rail device at most 0.60 um
keeper_p        0.15 to 0.42   PMOS under track 8, which carries m1
slave_write     0.15 to 0.74   all-maximum build
slave_n         0.15 to 0.70   rail device at most 0.70 um
slave_p         0.15 to 1.00   all-maximum build
back_n          0.30 to 0.42   plan:slave-strap
back_p          0.15 to 0.70   single build
out_n, out_p    0.74 to 1.10,  sg13g2_dfrbpq_1's output widths at the bottom
                1.12 to 1.16
tapers          0.5 to 1       back_p_taper fixed at 1 (plan:back-taper)
==============  =============  ===============================================

The slave's feedback PMOS stack cannot taper yet. With MBP1 wider than MBP2,
MBP2's poly comes within Gat.b of MBP1's gate head on track 7 at every taper
under 1 that was built, so back_p has its own taper fixed at 1 and back_n
keeps the free ``back_taper``.

``make range`` in CI builds each flip-flop at its all-minimum point, at its
all-maximum point (every width at its top, each taper as small as lets its
rail devices reach their limits) and at both ends of clk and write, and
matches each build against its CDL. ``make sweep`` first builds both ends
of every variable alone (40 builds for DFFR_X1), so that a range the layout
cannot draw fails in seconds. Not every combination inside the region has
been built, and a Magic DRC error at a point stops the loop.

Evaluation of a point
~~~~~~~~~~~~~~~~~~~~~

Each point runs in its own process and folder under build/loop/DFFR_X1/:
the sizing is built (any Magic DRC error fails the point), then extracted
and matched against its CDL by ``signoff extract signoff/loop.toml``. At tt
and ss the functional check and the margins benches run first. The write
margin also runs at sf and fs. Only when the functional check passes at
both corners do the timing and energy benches run, at tt and ss. These are
the benches that signoff runs for the specification's rows, called in the
point's process with one ngspice run at a time. A point therefore takes
several ngspice sessions per corner, one per deck, rather than one.

The functional check (tcl/functional.tcl, ``tclsh tcl/bench.tcl functional
CELL``) is one transient per corner with a copy of the cell per mux branch
and 4 fF on each Q at 100 MHz. RESET_B is held through the first edge with
the data input at 1, then nine cycles write 1 0 1 1 0 0 1 0 1, and a second
reset clears a stored 1. Q is read 0.2 ns before each edge and must be within
0.1 VDD of its level. SDFFR_X1 adds a copy that writes through SCD with SCE
high, and EDFFR_X1 a copy that holds Q with DE low while D toggles. A row
in signoff/ebbs.toml holds each flip-flop to it at tt and ss.

Score and search
~~~~~~~~~~~~~~~~

The constraints are the specification's rows, read from the limits file:
clock-to-Q and setup at tt and ss, the write margin at tt, ss, sf and fs,
the hold strength at ss, and the functional check at tt and ss. A point's
total violation is the sum over the constraints of its miss divided by the
bound. Points are ranked in three classes:

- a feasible point, by its energy at 10% activity at tt;
- a point whose writes all succeed, by its total violation;
- a failed write (the functional check misses at a corner), by its
  write-margin shortfall, with its timing and energy marked skipped.

The smaller total width breaks a tie, and one procedure
(``::ebbs::loop::select``) picks the least rank. The search starts from the
committed sizing with a step of 16 lattice units (0.08 um of width, 0.2 of
taper). Each iteration evaluates the neighbours one step away along every
variable, clipped at the range ends, in parallel. Every variable whose
neighbour beats the centre is then moved at once, by one step and by two,
and the centre moves to the best of all these. When nothing beats the
centre the step halves, and the search ends after a step of one unit
(0.005 um). A crashed run, a missing measure, a DRC error or the count
limit of 900 evaluations stops the loop with no sizing written. So does a
search that ends with no feasible point, after it prints its least
violating point and each bound it misses.

Every point goes to reports/loop/DFFR_X1.csv with its widths, each figure at
each corner (skipped where the write failed), the energy terms and E_model,
its feasibility, violation and score. ``make loop-check`` in CI reads the
log again, chooses from it with the same procedure and fails unless the
committed sizing is that point.

Result on DFFR_X1
~~~~~~~~~~~~~~~~~

The run of ``make sweep`` on 2026-12-23 (reports/loop/DFFR_X1.csv) evaluated
688 points and ended its search at the one-unit step with no feasible point,
so it wrote no sizing and DFFR_X1 keeps its start widths. The run was
stopped once after 108 points to add the resume (``LOOP_FLAGS=-resume``)
and the growing log, and went on from those points' folders. Its log names
commit 0b7bc9d with uncommitted changes, which were the check of a log with
no feasible point and the pending list, not the search or the benches. No
point failed a write, 380 points were evaluated at the first step and 103
at the last.

==========================  ===========  ====================  ===========
figure                      start p0001  least violating p0651 bound
==========================  ===========  ====================  ===========
clock-to-Q tt / ss (ps)     250.5/403.3  187.2/298.4           160/253
setup tt / ss (ps)          218.8/388.0  166.7/268.2           167/284
write margin tt (VDD)       0.202        0.229                 0.1
write margin ss/sf/fs       0.210/0.076  0.276/0.239/0.161     0.1
                            /0.115
hold strength ss (uA)       19.81        19.71                 19.7
energy tt / ss (fJ)         26.49/21.36  33.27/26.80           (objective)
==========================  ===========  ====================  ===========

Only clock-to-Q is missed at p0651, by 17% at tt and 18% at ss. The sizes
that carry the clock edge to Q are at the tops of their ranges there: clk at
0.75 um (the clock PMOS at 1.125 um), fwd_n and fwd_p at 0.65 and 1.15 um
(the master's forward inverter drives s1 through the slave write gate),
slave_write at 0.74 um and the slave NAND's rail device at its 0.70 um
limit (slave_n 0.42 um at taper 0.6). These tops are drawing limits of the
compact placement, set by the all-maximum build (section Variables), so it
is the layout and not the devices' range that stops the loop. The path
from CLK to Q is also two clock inverters, a transmission gate, a NAND and
the output inverter. The kit cell's path has as many stages, but its slave
drives Q through two inverters and keeps its reset in the slave feedback
(sg13g2_dfrbpq_1 in the kit's CDL, devices MN14, MN15, MN12, MN13 and
MP13), which is the inverter-forward slave of the plan. Reaching 160 and 253 ps needs a placement that draws wider clock,
forward and slave devices, or a shorter slave path, and the energy grows
with it: p0651 takes 33.27 fJ at tt, 1.12 times sg13g2_dfrbpq_1's 29.82 fJ
(Ebbs against the kit cells, run of 6f3c192), and above the 29.68 fJ of the
specification's energy row at tt, against 26.49 fJ at the start widths.
Energy is the loop's objective and not one of its constraints, so a
feasible point above that row would still be chosen and then fail it.

The least violating point meets setup at both corners and the write margin
at all four, including sf, where the start widths read 0.076 VDD. Its
slave holds 19.71 uA at ss against the bound of 19.7.

Sign-off
--------

``signoff run signoff/ebbs.toml`` judges the cells listed in the
``[library]`` table of that file, which is the one list of cells that the
Makefile, the characteriser and the kit comparison read
(``tclsh tcl/cells.tcl``). Today these are INV_X1, TAP, DFFR_X1, SDFFR_X1 and
EDFFR_X1, with these checks:

==========  ================================================================
check       what is judged
==========  ================================================================
lock        the limits file against the locked copy
drc         each GDS against the kit's KLayout deck
abutment    every pair of row cells side by side, in every flip
lvs         each layout against its CDL
pex         the extracted netlist that the other checks simulate
lef         each LEF abstract against its layout
original    no cell equal to a kit cell in diffusion, poly and Metal1
logic       the transistors in ngspice against the Verilog and Liberty function
liberty     the Liberty files as OpenSTA and Yosys read them
arcs        Liberty figures against fresh ngspice runs
spec        the specification's rows after extraction, at tt and ss
goals       the specification's area goals
rebuilt     each committed view against the one just built
faults      each planted fault caught by the check it names
==========  ================================================================

The specification (signoff/ebbs.limits.toml, a copy of the locked file)
holds every flip-flop to the kit reference cell's clock-to-Q, setup and
energy at 10% activity at each corner, to a write margin of 0.1 VDD, to a
hold strength of 19.7 uA at ss, to an activity-capacitance model within 0.8
to 1.2 of the simulated energy, and to a reset-contention ratio of 4. Each
flip-flop has one bench per group of rows, named by the cell in lower case:

=====================  =====================================================
bench                  what it runs
=====================  =====================================================
``CELL_timing``        ``tclsh tcl/bench.tcl timing CELL``: setup searches of
                       D for both edges at 30 ps slews (20% to 80%) and 4 fF,
                       with the select pin choosing D and the other data input
                       at both levels, printing ``setup`` and ``clock_to_q``
``CELL_energy``        ``tclsh tcl/bench.tcl energy CELL``: the energy
                       transient at each level of the other data input,
                       printing ``energy`` and ``e_model_ratio`` of the worst
``CELL_margins``       ``tclsh tcl/bench.tcl margins CELL``: the least write
                       margin and hold strength over every latch loop
                       (section Write margin and hold strength), printing
                       ``write_margin`` and ``hold_strength``
``CELL_functional``    ``tclsh tcl/bench.tcl functional CELL``: the
                       functional check (section Sizing loop), printing
                       ``functional``, a row of signoff/ebbs.toml
``CELL_contention``    benches/reset_contention_CELL.sp, written by
                       tcl/contention.tcl, printing ``ratio``
=====================  =====================================================

The timing bench uses the constraint search of the characteriser (the deck
writer, pass rule and narrowing of tcl/charac.tcl), narrowed to 5 ps rather
than the 15 ps of the Liberty tables, so that the bench, the Liberty
constraint tables and the kit comparison share one definition of setup. The
same benches run from ``make bench`` into build/bench, where the datasheets
and the kit comparison read them. ``make corners`` runs the margins, writes
and functional benches at ff, sf and fs on the library's extraction; no row
holds those corners yet.

Only a run whose last line is ``SIGNOFF PASS`` is signed off. What is not met
yet is listed in signoff/pending, one row each with its reason, and a run in
which only those rows fail ends ``SIGNOFF OPEN``.

Every cell build counts Magic's DRC errors and fails on any. ``make range``
builds each flip-flop at its all-minimum and all-maximum points and at both
ends of clk and write (section Sizing loop).
