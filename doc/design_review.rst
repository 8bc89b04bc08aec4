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
R3     Photodiode fault cannot fail the bandwidth row                 not built yet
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
and drain on VDD the ripple reaches PD almost unattenuated, and the psrr
bench reads 1.30 to 1.47 dB at tt for 500 pA to 50 nA
(``signoff sim signoff/column8.toml psrr --schematic --corner tt --at
iph=500p,10n,50n``). A quiet gate line was tried in
``doc/studies/psrr_quiet_gate.sp``, where a diode-connected high-Vt pfet and
a 10 x 10 um MOS capacitor low-pass filter VDD inside the column, so no port
is added and the gate stays at VDD at DC. It reads 29.2 to 32.0 dB at tt,
24.6 dB at ss_hot and 26.1 dB at ff_hot for 500 pA, so the 30 dB row is
still missed at the hot corners. The remaining ripple enters through the
drains of ML and MF, so a cure also needs less drain sensitivity in that
path (longer devices or a cascode), which trades against the settling row.
The row is a stretch row, so it gates no release, and the psrr bench keeps
printing it as unmet in every sign-off run. Run the study at one corner
with::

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
