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
R1     Feedback pair of the front-end sized at nominal                not built yet
R2     Corners without the resistor and capacitor corners             handled
R3     Photodiode fault cannot fail the bandwidth row                 handled
R4     Plain Pelgrom fit low at small sizes                           not built yet
R5     Pixel area without margin                                      handled
R6     Tightest headroom point never measured                         handled
R7     Sized bias current never reached the benches                   handled
R8     Behavioural view without the column pole                       not built yet
=====  =============================================================  ==============

R2 is handled by signoff itself, which builds each corner from the process
section, the resistor and capacitor corners and the temperature that
``signoff/column8.limits.toml`` states. The sizing tool's own corner reader
does not exist yet.

R3 is handled by two fault entries with one patch,
``tests/faults/photodiode_4x.patch``, which draws a 40 x 40 um diode at a
56 x 60 um pitch. The slope entry is caught at 31.85 mV/dec at ss_hot. The
bandwidth entry is not caught, because the column still reaches 28.4 kHz at
ss_hot, and it stays on the pending list as a miss. Both entries name the
corner rows, because the locked slope row is judged with 40 samples at tt
only, where the 500 pA slope hardly moves.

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

**Supply rejection with the load gate on VDD (still open).** With ML's gate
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
That changes the port list of ``column8``, which is fixed at present, so
the change waits for a decision on the ports. The row is a stretch row, so
it gates no release, and the psrr bench prints it as unmet in every
sign-off run. Run a study deck at one corner with::

    sed 's/CORNER/ss/; s/VDDV/1.62/; s/TEMPV/85/' doc/studies/psrr_quiet_gate.sp > /tmp/psrr.sp
    ngspice -b /tmp/psrr.sp

**Pocket junction lifts a deselected follower (not built yet).** MF's p-well
to deep n-well junction is a photodiode of its own, which charges a
deselected follower source above VDD. ``ngspice -b
doc/studies/settle_pocket.sp`` models it as 17 pA across 20 fF at ss_hot.
The settling time from a 50 nA pixel to a 500 pA pixel grows from 40.9 us to
49.5 us, against the 50 us limit. The layout covers the pocket with metal.
The settle bench is not built yet. It must start from a pixel that has been
deselected for a full scan, with the pocket junction and its photocurrent in
the netlist, and its row stays on the pending list until then.
