Model records
=============

The real-number model (model/morpeak_channel.sv) follows the shaper's equation and adds the buffer,
the sample-and-hold, the delay line, the comparator with its trim DAC and the logic itself. Its
parameters come from block runs, fitted by the model bench, which also compares the model's held peaks
with a short transistor run of the channel (row model_agreement, 0.5% FS at typical). The records below
are too long for CI, so they run on the model alone, with the parameters of one fit at typical, and
each make target rewrites its own section with its date, command and result, failures too.

We keep the model's decision noise on in these records, with its fixed seed, because the transistor
benches carry none and the records should show what noise does to the figures.

Held peak and INL
-----------------

Steps from 20 to 600 mV in 10 mV steps, 300 ns apart at the short setting and 600 ns apart at the long
one, all at one phase to the clock. The INL is the worst distance from the best-fit line, in % of the
held 500 mV event, over the specification's range and over the whole sweep.

.. record linearity

Run 2026-12-24 06:06 UTC with ``make record-linearity``, parameters from ``model/typical_fit.params``.

=======  ==========  =========  ===============  =======  ======
Setting  Steps (mV)  INL (%FS)  Worst step (mV)  FS (mV)  Missed
=======  ==========  =========  ===============  =======  ======
short    100 to 500  0.953      370              202.27   1
short    20 to 600   0.981      370              202.27   1
long     100 to 500  0.588      290              203.72   2
long     20 to 600   0.589      290              203.72   2
=======  ==========  =========  ===============  =======  ======

The specification's INL row (1% FS, 100 to 500 mV, short setting) is judged on transistors; this is the model's.

Failed: short: 1 events not flagged (20 mV ...).
Failed: long: 2 events not flagged (20, 30 mV ...).

.. end linearity

Capture over the event phase
----------------------------

Events of 100, 300 and 500 mV at the short setting, each 300.5 ns after the one before, so that 40 of
each amplitude step through 20 ns of phase in 0.5 ns steps, both branch parities included. The error
is the held peak against the model's own buffered peak, from the same equation.

.. record phases

Run 2026-12-24 06:06 UTC with ``make record-phases``, parameters from ``model/typical_fit.params``.

=========  =================  =============  ================  ======
Step (mV)  Worst error (%FS)  At phase (ns)  Mean error (%FS)  Missed
=========  =================  =============  ================  ======
100        1.445              7.5            1.272             0
300        1.249              11.0           0.953             0
500        1.083              12.0           0.600             0
=========  =================  =============  ================  ======

FS is the median held 500 mV event, 202.19 mV. The own row capture_phases (1% FS) is judged on transistors.

Failed: 100 mV: capture error up to 1.445% FS, over the 1% of the own row capture_phases.
Failed: 300 mV: capture error up to 1.249% FS, over the 1% of the own row capture_phases.
Failed: 500 mV: capture error up to 1.083% FS, over the 1% of the own row capture_phases.

.. end phases

Pile-up on Poisson arrivals
---------------------------

600 events of 300 mV arrive at 3.3 Mevents/s with a fixed seed. A readout opens at an arrival while
the channel is idle, reads at 200 ns and resets from 210 to 270 ns. Arrivals before the input returns
at 230 ns pile onto that readout, and later ones inside it are lost. Each readout of a single event is
compared with an isolated 300 mV event.

.. record pileup

Run 2026-12-24 06:07 UTC with ``make record-pileup``, parameters from ``model/typical_fit.params``.

========  ========  =====================  =================  =============  ==========================  ==================  =================  ======
Arrivals  Readouts  Single-event readouts  Piled-up readouts  Lost in reset  Single events within 1% FS  Worst single (%FS)  Mean single (%FS)  Missed
========  ========  =====================  =================  =============  ==========================  ==================  =================  ======
600       326       164                    162                37             159 of 161                  53.497              0.526              3
========  ========  =====================  =================  =============  ==========================  ==================  =================  ======

Seed 20261224. Each single-event readout is compared with an isolated 300 mV event (122.59 mV held, FS 202.27 mV).

Failed: 3 single events not flagged.
Failed: 2 of 161 single events held more than 1% FS from the isolated one.

.. end pileup

Trim residual
-------------

300 untrimmed offsets are drawn around the fitted one, with the sigma that the trim bench measured over
its mismatch seeds, and the model's own search trims each. The residual of a draw is its worse branch
parity's offset after the trim.

.. record trim

Run 2026-12-24 06:08 UTC with ``make record-trim UNTRIMMED_SIGMA_MV=4.9``, parameters from ``model/typical_fit.params``.

=====  ====================  ===================  ==============  =========  ==========  ========
Draws  Untrimmed sigma (mV)  Worst residual (mV)  Within 0.75 mV  Mean (mV)  Sigma (mV)  Codes
=====  ====================  ===================  ==============  =========  ==========  ========
300    4.9                   0.830                298 of 300      0.147      0.332       29 to 95
=====  ====================  ===================  ==============  =========  ==========  ========

Seed 20261224. The residual of a draw is its worse branch parity's offset after the trim, with the centring current on. The specification's row (0.75 mV) is judged on transistors.

Failed: 2 of 300 draws above 0.75 mV.

.. end trim
