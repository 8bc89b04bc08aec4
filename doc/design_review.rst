Design review
=============

This table follows the findings against the plan of the column slice and
its front-end. Each entry gives the failing case, what the project does
about it and where it stands. Figures name the run that made them.

Findings of the first review
----------------------------

=====  =============================================================  ==============
id     finding                                                        status
=====  =============================================================  ==============
R1     Feedback pair of the front-end sized at nominal                handled
R2     Corners without the resistor and capacitor corners             handled
R3     Photodiode fault cannot fail the bandwidth row                 handled
R4     Plain Pelgrom fit low at small sizes                           handled
R5     Pixel area without margin                                      handled
R6     Tightest headroom point never measured                         handled
R7     Sized bias current never reached the benches                   handled
R8     Behavioural view without the column pole                       not built yet
=====  =============================================================  ==============

R1 is handled by ``bin/hipla tia``, which sets R_f as the longest resistor
whose output at 50 nA stays 50 mV below the output pfet's saturation edge at
every corner, and C_f so that the slowest feedback pole lies at 1.5 times
the bandwidth row, each in both views of R_f: with the card's temperature
coefficient, and as ngspice simulates it without one (``doc/tia.md``). The
chosen pair is 10.11 MOhm and 333 fF at tt. By the card it reaches
13.80 MOhm and a 32.8 kHz bandwidth at ss_cold, with 50.4 mV of room at
50 nA. Covered by ``tests/tia.test`` (tia-2.2, the chosen pair meets the
bandwidth and the span at ss_cold by the card; tia-2.1, the model's pole
against a hand calculation at ss_cold; tia-5.1, limits that no feedback pair
meets stop the run and leave the parameters as they were) and by the rows
``bandwidth_extremes/schematic`` and ``linearity/schematic`` of ``signoff
run signoff/tia.toml`` (38.91 kHz and 7.0e-5 % at ss_cold at b87940a).
ngspice cannot show the card's corner itself, because it drops the xhigh_po
body's tc1 and tc2 (``tests/passive.test``, passive-4.3), so the tool's
test is the only check of it.

R2 is handled by signoff itself, which builds each corner from the process
section, the resistor and capacitor corners and the temperature that
``signoff/column8.limits.toml`` states. The tool's own corner reader
(``tcl/hipla/kit.tcl``) composes a corner the same way, and
``tests/kitread.test`` shows that an xhigh_po resistor reads 2000 Ohm/sq at
tt and 2300 Ohm/sq at ss_hot, so a corner that dropped the resistor files
would fail. The front-end's feedback pair is read from the corner's own
files by ``tcl/hipla/passive.tcl``. Covered by ``tests/passive.test``
(passive-1.1, xhigh_po reads 2300 Ohm/sq at ss_hot, 1700 at ff_cold and
2000 at tt; passive-1.2, the MIM reads its high area and edge terms at
ss_cold and its nominal ones at tt) and by the row ``predict_bandwidth/schematic`` of ``signoff run
signoff/tia.toml``, whose worst error is 1.391 % (ff_hot, 500 pA, b87940a).

R3 is handled by two fault entries with one patch,
``tests/faults/photodiode_4x.patch``, which draws a 40 x 40 um diode at a
56 x 60 um pitch. The entries name the locked extreme-corner rows
(``slope_min_extremes`` and ``bandwidth_extremes``), because the tt rows
cannot see the dark current. The slope entry is caught and the bandwidth
entry is not, and it stays on the pending list as a miss. The figures of the
last run are in ``doc/column8.md``.

R4 is handled by ``tcl/hipla/mismatch.tcl``, which reads the kit's own
mismatch expressions from ``models_fet.spice`` at run time. The law and a
400-sample Monte Carlo of single devices agree within 3 standard errors
(10.6%) at 0.42 / 0.15, 2 / 0.5 and 10 / 1 um (``tclsh
tests/mismatch.test``): for nfet_01v8 the law gives 55.45, 4.31 and 1.114 mV,
and the samples 53.99, 4.27 and 1.111 mV.

R5 is handled by the layout generator, which keeps every layer of a pixel
inside a 36 x 40 um pitch. The area row reads the bounding box of all
layers.

R6 is handled by the dc bench, which prints ``dc.vcol_min`` at 50 nA at each
corner's own supply.

R7 is handled by ``bin/hipla netlist``, which writes ``signoff/column8.param``
from the parameter file. Every bench drives IBIAS with ``{ibias}``, and a
test compares the two files.

Cases of the second review
--------------------------

Both cases were run as the shortest schematic simulation that shows them.

**Supply rejection with the load gate on VDD (met).** With ML's gate
and drain on VDD the ripple reaches PD almost unattenuated. The psrr bench,
which puts the ripple on the select line too because its driver's high level
is VDD, reads 1.33 to 1.40 dB at ss_hot on the extracted column
(``signoff sim signoff/column8.toml psrr --corner ss_hot --at
iph=500p,10n,50n``).

Three schematic runs show what a cure needs.

1. With ML's gate on an ideal quiet line, ``ngspice -b
   doc/studies/psrr_paths.sp`` splits the remaining ripple at ss_hot and
   500 pA by branch. The load's drain gives -45.2 dB and the follower's
   drain -45.2 dB, but the select gate gives -27.8 dB. The 2 uA column
   current flows through MS, whose on-resistance moves with its gate
   voltage, so a cure must also widen MS.
2. ``doc/studies/psrr_quiet_gate.sp`` filters the gate line inside the
   column with a diode-connected high-Vt pfet (0.42 / 4 um) and a 10 x 10 um
   MOS capacitor, so no port is added and the line sits at VDD at DC. With
   MS at 1 / 0.15 um it reads 24.6 dB at ss_hot and 26.1 dB at ff_hot for
   500 pA. With MS at 4 / 0.15 um it reads 31.7 to 33.9 dB at every corner
   and current, which meets the row.
3. ``doc/studies/gate_filter_startup.sp`` shows why that filter cannot be
   kept. Its resistance is a leakage current, so the line needs 2.5 to
   3.0 s after power-up to come within 10 mV of VDD (ss_cold 2.99 s, tt
   2.79 s, ff_hot 2.48 s). A leakier pfet starts faster, but the leakage
   moves by about four decades over the corners. A low-Vt 0.42 / 0.5 um pfet
   starts in 2.3 ms at tt and no longer filters at ff_hot.

A quiet gate line therefore needs its own port, driven from a reference
that is filtered outside the column, together with a wider select switch.
``column8`` now has that port, VLOAD, and MS is 4 / 0.15 um. With VLOAD
behind a 10 Hz filter from VDD, the extracted column reads 34.33 dB at
ss_hot and 500 pA and at least that everywhere else (``signoff run
signoff/column8.toml -v`` on the hand-picked sizes). The sized column
reads 33.19 dB there. Run a study deck at one corner with::

    sed 's/CORNER/ss/; s/VDDV/1.62/; s/TEMPV/85/' doc/studies/psrr_quiet_gate.sp > /tmp/psrr.sp
    ngspice -b /tmp/psrr.sp

**Pocket junction lifts a deselected follower (built).** MF's p-well
to deep n-well junction is a photodiode of its own, which charges a
deselected follower source above VDD. ``ngspice -b
doc/studies/settle_pocket.sp`` models it as 17 pA across 20 fF at ss_hot.
The settling time from a 50 nA pixel to a 500 pA pixel grows from 40.9 us to
49.5 us, against the 50 us limit. The layout covers the pocket with metal.
The settle bench now starts from the DC point of a pixel deselected for
ever, with every pocket junction and its photocurrent in the netlist, and
with the keeper of R10 the extracted column settled in at most 41.61 us
(ss, 1.62 V, 60 C) with the devices of the first sizing search, and settles
in at most 13.54 us with the current sizes.

Findings of the review of the quiet load gate and settle bench
--------------------------------------------------------------

=====  =============================================================  ==============
id     finding                                                        status
=====  =============================================================  ==============
R9     Settling is slowest inside the temperature range               handled
R10    A deselected follower's source floats above VDD                handled
R11    The psrr bench takes credit for an ideal VLOAD                 handled
=====  =============================================================  ==============

**R9.** With the pocket junction in, the slow process at 1.62 V settles
more slowly at 27 to 60 C than at either table temperature, because at
85 C the dark current speeds the recovery of PD. The locked row
``settling_midrange`` holds ss at 1.62 V at 0, 27, 45 and 60 C with 40
samples, and the settle bench runs it in every sign-off run. On the
extracted column the slowest sample is at 60 C (see the results in
``doc/column8.md``). The sizing model must cover the same points, and the
fast process at mid temperatures goes into the crossing study, which is not
run yet.

**R10.** Without a path to ground, a deselected follower's source is charged
by the pocket's photocurrent above VDD and forward-biases the pocket
junction. Every pixel and dummy now has a keeper MK (0.42 / 8 um) whose gate
hangs on the mirror's gate line. It sank 15.2 to 29.6 nA over the five
corners with the mirror of the first sizing search at 20 / 0.5 um and 4 uA,
and 19.3 to 35.9 nA with the hand-picked 10 / 2 um and 2 uA
(``doc/studies/keeper_current.sp``, run with the sed line below). With the
current 10 / 8 um mirror at 1 uA the pixel model gives 21.8 to 40.4 nA
(``bin/hipla margins``). The dc bench prints the highest deselected
source (``source_max``) and its distance to VDD (``source_room``), and the
project row ``source_room`` requires it to stay above zero at every corner.
The dummies' sources are labelled ``sdt`` and ``sdb`` in the top cell so
that the benches reach them on the extracted netlist, where the layout's
own names for those nets are not stable.

**R11.** Every bench now drives VLOAD through 1 MOhm and 16 nF (9.95 Hz)
from its own VDD source, so the psrr bench sees the filter's residual
ripple as well as the select line's. ``tests/bench.test`` holds a stand-in
whose output follows VLOAD and reads 40.05 dB at 1 kHz, which shows that
the filter is in the bench.

Run a study deck at one corner with::

    cd doc/studies
    sed 's/CORNER/ss/; s/VDDV/1.62/; s/TEMPV/85/' keeper_current.sp > keeper_ss_hot.sp
    ngspice -b keeper_ss_hot.sp

Findings of the review of the sizing goal, width tables, scan, guard-ring check and CI budget
---------------------------------------------------------------------------------------------

=====  =============================================================  ==============
id     finding                                                        status
=====  =============================================================  ==============
R12    The tone search picks up the column's DC level                 handled
R13    The scan bench overruns its CPU budget at a 100 kHz clock      handled, over
                                                                      the plan's line
R14    The sorted-margin tie can choose a candidate that misses a     handled
       slope row
R15    Tables at every width overrun the CI table budget              handled
=====  =============================================================  ==============

**R12.** ``bench/scan_tones.tcl`` resamples every window onto exactly 2048
points after the 100 us blanking, subtracts the window's mean before a
periodic Hann window, and counts a window as found when the peak lies
within one bin spacing (about 435 Hz) of the pixel's own tone and that tone
is the nearest of the eight. Covered by ``tests/scan.test``:

- scan-2.3: a 0.5 V level under 2 mV tones, every window found. The case
  also passes with the mean subtraction alone taken out of a copy of the
  script, because a flat level over exactly 2048 points reaches bins 0 and 1
  only, below the 0.5 kHz band edge;
- scan-2.6: the same case on a copy with ``tests/faults/scan_tones_padded.patch``,
  which keeps the mean and pads each window to 4096 points as the search
  that the review tried first did, misses all eight windows at 652 Hz;
- scan-2.4: a tone half a bin off, found 211 Hz from its own tone, where a
  fixed 200 Hz tolerance would miss it;
- scan-3.2 and scan-3.3: a peak 5 Hz beyond and 5 Hz inside one bin of its
  own tone, missed and found;
- scan-4.7 and scan-4.10: windows too short to separate two tones and too
  long for 2048 points to reach 12 kHz, refused;

and by the rows ``scan_windows`` and ``scan_missed`` at every corner of the
sign-off.

**R13.** The sequencer counts a 10 kHz clock, 25 clocks an address with one
clock all low, and the transient's step is capped at 2 us. The clock is a
sine squared by the input bridge, because a pulse source's edges cut the
time step at every clock: in 6 ms of the extracted column at tt the pulse
clock took 4885 time points, the sine 3226 and no clock at all 3023
(copies of the bench's tt run deck cut to 6 ms, run with ``ngspice -b``). The
2048-point FFT of tcllib takes about 0.05 s a window. The bench's CPU time
is given in the CPU section of ``doc/column8.md`` and by ``.ci/run``'s
step times. A run takes 61.4 CPU-s on average and the post script about
1.5 CPU-s, so the five corners take 5.2 CPU-minutes. That is over the plan's
line of 4 CPU-minutes and under the review's 89 CPU-s a corner. These
measurements and the split of a whole CI run have moved from the CPU section
of ``doc/column8.md`` to ``doc/studies/column8_history.md``.

**R14.** The search admits a candidate only when every held margin, the
area and the project's constraints included, is at least zero and its least
margin lies within the model's error of the best least margin of the whole
search. Admitted candidates are then compared place by place along their row
margins sorted from the least up. At each place the candidates more than the
model's error below the best one there drop out, and those left level at
every place are taken in plain order of their sorted margins. Because each
place is anchored at its best and not at the previous step, a chain of near
ties cannot walk the least margin down. The ngspice check ranks the
candidates that pass by the same rule on their ngspice margins. The model's
error of each figure is the ``errors`` table in ``tcl/hipla/plan.tcl``, and
``doc/studies/sizing.md`` names where it comes from. Covered by
``tests/rank.test``, ``tests/size.test`` and ``tests/verify.test``:

- rank-2.7 and rank-2.8: a candidate just under zero on one row, on a
  constraint or on the area is refused however good its other margins;
- rank-2.9: two margin lists that differ only in their second least entry,
  in both orders;
- rank-2.10 to rank-2.12: a least margin within the error ties and the next
  margins decide, a second margin within its error falls through to the
  third, and lists level at every place go to the greater list, each in both
  orders;
- size-2.17: a chain of near ties on a stand-in, where each bias step gives
  0.6 of the slope error for more settling margin, stops after one step;
- verify-2.18: ngspice margins carry the error of their row and are ranked
  by the same rule;
- size-2.19: a step never returns to a point the search has stood on, which
  the ranking needs because a different set of neighbours can turn a choice
  around (a first run of the search stepped between two points for six
  steps).

With this ranking the search kept the binding slope margin (80.17 against
80.08 mV/dec on slope_max_extremes in the extracted sign-off) and took the
supply from 8.73 to 2.80 uA and the slowest settling from 41.62 to
13.54 us. The figures and the sizes are in ``doc/column8.md``. The sizes
before and after the search, the first search without the length bounds and
the supply rejection study behind those bounds are in
``doc/studies/column8_history.md``.

**R15.** A device is read from a table simulated at its own width and
length. ``make tables`` builds only the tables of the committed sizes, 45
nfet tables at the five corners and four inner temperatures, and
``make grid`` builds the 1521 tables that the search reads, on a grid of
13 widths and 13 lengths with the kit's bin edges among them. The search's
width and length ladders are the grid's nodes. A size between tables is
interpolated only where the current scales within 5 % across them, and a
size outside the tables is refused. Covered by ``tests/gmid.test``
(gmid-5.1, the follower's committed table against an ngspice operating
point; gmid-6.1 to gmid-6.4, lookups 4.9 % and 5.1 % apart in width and in
length; gmid-1.12 and gmid-3.19, a missing table; gmid-3.16 to gmid-3.18, a
size past the last node), ``tests/pixel.test`` (pixel-6.1 and pixel-6.8)
and ``tests/size.test`` (size-3.5, the ladders are the grid's nodes), and by
the predict rows, whose worst errors on the extracted column fell from
6.95 % (slope) and 6.20 % (bandwidth) with the W = 1 um tables to 1.13 %
and 1.07 % on the same sizes (``signoff sim signoff/column8.toml predict``).
The runs that set the model's error of each figure are in
``doc/studies/column8_history.md``. The front-end adds 25 tables, nfet and
pfet at its five committed sizes and five corners, so ``make tables`` builds
70, and ``make tia-tables`` builds the 55 of its size ladders. Its pfet
lookups at the committed sizes are covered by ``tests/tia.test`` (tia-6.1,
the mirror and the pfet bias against ngspice operating points at tt, within
0.07 %).
