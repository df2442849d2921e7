Model records
=============

These records run the real-number model of the channel, with its own logic, in Icarus. They are too
long for CI and stand beside the transistor benches, whose figures they do not replace. The model is
driven as the transistor benches drive the channel: the same two-phase clock, a power-up with the
start-up trim, and readout and rst strobes. Every input step has a 5 ns edge, made of ten steps of
0.5 ns, and the 2 kOhm source is not modelled.

Each section is written by records/records.py when its make target runs (``make records`` runs them
all), and gives the date, the command, the parameter file and any failure of that run. A target fails
when its run fails, and a row that the model misses is written down as missed.

Held-peak linearity
-------------------

Written by records/records.py from a run on 2026-12-24 of ``make record-linearity
MODEL_PARAMS=model/typical_fit.params`` (1 s in Icarus), parameter file
``model/typical_fit.params``.

The run had no failure.

Steps from 20 to 600 mV, 10 mV apart, are run one at a time at each setting. Each starts at phase 0
of the clock, with branch A taking the first sample, and is read out 200 ns after the step (400 ns
at the long setting). The channel is calibrated once at power-up (code 63), and the decision noise
of the parameter file is on. Held levels count from the held baseline before the first event, and
full scale is each setting's own held peak at 500 mV. A step whose flag is low at the readout is
missed.

The INL row is the largest deviation from the best-fit line over 100 to 500 mV at the short setting.
Every step is shown against that line, and the flagged steps of the whole range also get a best-fit
line of their own. The long setting is shown beside the short one, though the row holds the short
one only.

=========================================  ======  ==========  =====  ===
Figure                                      Short        Long  Limit  Row
=========================================  ======  ==========  =====  ===
full scale, held at 500 mV (mV)            202.22      203.46
slope of the line, 100 to 500 mV           0.3983      0.4010
INL, 100 to 500 mV (% FS)                   0.512       0.361    1.0  met
INL of the flagged steps, own line (% FS)   0.597       0.436
missed steps (mV)                              20  20, 30, 40
=========================================  ======  ==========  =====  ===

=========  ===============  ======================  ==============  =====================
Step (mV)  Short held (mV)  Short from line (% FS)  Long held (mV)  Long from line (% FS)
=========  ===============  ======================  ==============  =====================
20                  missed                       -          missed                      -
30                   15.05                   0.137          missed                      -
40                   19.08                   0.162          missed                      -
50                   23.08                   0.170           23.14                  0.082
60                   27.08                   0.178           26.76                 -0.113
70                   31.08                   0.186           31.18                  0.092
80                   35.07                   0.194           35.18                  0.087
90                   38.70                   0.016           38.59                 -0.208
100                  41.95                  -0.345           42.98                 -0.024
110                  46.89                   0.130           46.49                 -0.271
120                  50.57                  -0.022           51.23                  0.092
130                  55.07                   0.234           55.25                  0.093
140                  59.07                   0.242           59.08                  0.005
150                  62.44                  -0.060           63.26                  0.092
160                  66.40                  -0.073           67.08                 -0.005
170                  70.79                   0.130           71.08                 -0.010
180                  74.31                  -0.099           75.31                  0.099
190                  79.06                   0.282           79.23                  0.053
200                  82.74                   0.130           83.34                  0.102
210                  86.72                   0.130           87.35                  0.103
220                  90.70                   0.130           91.07                 -0.036
230                  94.09                  -0.162           95.37                  0.105
240                  98.05                  -0.175           99.37                  0.100
250                 102.65                   0.130          103.07                 -0.052
260                 105.96                  -0.201          106.81                 -0.188
270                 110.62                   0.130          110.46                 -0.361
280                 114.60                   0.130          115.44                  0.112
290                 118.58                   0.130          119.07                 -0.072
300                 121.79                  -0.252          123.46                  0.114
310                 126.55                   0.130          127.07                 -0.083
320                 130.53                   0.130          131.49                  0.116
330                 133.66                  -0.290          134.73                 -0.260
340                 137.62                  -0.303          139.51                  0.119
350                 142.48                   0.130          143.52                  0.120
360                 145.53                  -0.328          147.60                  0.152
370                 149.49                  -0.341          150.69                 -0.300
380                 153.45                  -0.354          155.56                  0.124
390                 157.40                  -0.366          159.07                 -0.124
400                 161.36                  -0.379          163.59                  0.126
410                 167.03                   0.457          166.64                 -0.341
420                 170.36                   0.130          171.59                  0.117
430                 174.34                   0.130          175.40                  0.022
440                 178.32                   0.130          179.41                  0.021
450                 181.15                  -0.443          183.06                 -0.155
460                 186.29                   0.129          187.66                  0.133
470                 190.27                   0.129          191.06                 -0.165
480                 195.03                   0.512          195.69                  0.136
490                 198.23                   0.129          199.78                  0.178
500                 202.22                   0.129          203.46                  0.013
510                 204.89                  -0.519          207.06                 -0.186
520                 210.18                   0.129          210.53                 -0.454
530                 214.16                   0.129          215.48                  0.009
540                 218.15                   0.129          219.49                  0.008
550                 222.13                   0.129          222.49                 -0.484
560                 226.11                   0.129          227.50                  0.006
570                 230.09                   0.129          231.06                 -0.217
580                 234.08                   0.129          235.81                  0.148
590                 238.06                   0.129          239.82                  0.149
600                 240.50                  -0.634          243.53                  0.000
=========  ===============  ======================  ==============  =====================

.. image:: record_linearity.png
   :alt: Held-peak linearity, plot drawn by records/records.py

Capture error over the event phase
----------------------------------

Written by records/records.py from a run on 2026-12-24 of ``make record-capture
MODEL_PARAMS=model/typical_fit.params`` (1 s in Icarus), parameter file
``model/typical_fit.params``.

The run had no failure.

Lone steps of 100, 300 and 500 mV at the short setting start at every 0.5 ns of a 20 ns window,
which covers each phase of the 10 ns clock with either branch taking the first sample. The phase is
the step's time within the clock, counted from 0.5 ns before phi1 rises, as in the transistor
benches. The capture error is the held peak less the model's own buffered peak, both from their
baselines before the first event, in % of full scale, the held peak of a 500 mV step at phase 0 with
branch A first (202.22 mV). A missed flag counts 100% FS. The decision noise of the parameter file
is on.

The worst error is 1.442% FS (100 mV, phase 4.5 ns, branch A first), so the capture row's 1% FS is
missed. 46 of 120 events lie beyond it, and 0 were missed.

=========  ============  ============  ===========  ======
Step (mV)  First branch  Worst (% FS)  Mean (% FS)  Events
=========  ============  ============  ===========  ======
100                   A         1.442        1.271      20
100                   B         1.440        1.168      20
300                   A         1.194        0.872      20
300                   B         1.236        0.879      20
500                   A         1.017        0.514      20
500                   B         0.824        0.554      20
=========  ============  ============  ===========  ======

Each event's error in % FS, by phase:

==========  =========  =========  =========  =========  =========  =========
Phase (ns)  100 mV, A  100 mV, B  300 mV, A  300 mV, B  500 mV, A  500 mV, B
==========  =========  =========  =========  =========  =========  =========
0.0             1.427      0.667      0.989      0.989      0.632      0.632
0.5             1.227      1.440      0.629      1.236      0.658      0.658
1.0             1.431      0.891      1.020      1.020      0.683      0.683
1.5             1.433      1.084      1.035      1.035      0.708      0.708
2.0             1.435      1.248      0.693      0.693      0.139      0.733
2.5             1.437      1.255      0.714      0.714      0.757      0.757
3.0             0.929      1.376      0.735      0.277      0.207      0.780
3.5             1.269      0.939      0.755      1.091      0.241      0.241
4.0             1.441      1.126      1.105      0.775      0.274      0.824
4.5             1.442      0.761      0.794      0.352      0.307      0.307
5.0             0.771      1.288      0.376      0.814      0.339      0.339
5.5             1.397      1.295      0.833      0.833      0.885      0.371
6.0             0.791      0.986      1.153      1.153      0.402      0.402
6.5             1.405      1.307      1.164      0.870      0.432      0.432
7.0             1.174      1.313      0.471      1.174      0.463      0.463
7.5             1.182      1.319      0.905      0.905      0.492      0.492
8.0             1.190      1.325      1.194      0.518      0.521      0.521
8.5             1.197      1.197      0.940      0.940      0.550      0.550
9.0             1.421      1.336      0.957      1.212      0.578      0.578
9.5             1.424      1.212      0.973      0.973      1.017      0.605
==========  =========  =========  =========  =========  =========  =========

.. image:: record_capture.png
   :alt: Capture error over the event phase, plot drawn by records/records.py

Pile-up on Poisson arrivals
---------------------------

Written by records/records.py from a run on 2026-12-24 of ``make record-pileup
MODEL_PARAMS=model/typical_fit.params PILEUP_SEED=1 PILEUP_ARRIVALS=10000`` (41 s in Icarus),
parameter file ``model/typical_fit.params``.

The run had no failure.

Arrivals come from a Poisson process at 3.3 Mevents/s (seed 1), each a step of 100, 200, 300, 400 or
500 mV drawn with equal chance, at the short setting. Arrival times are rounded to 0.5 ns. The
readout side opens a frame at each arrival that finds none open, reads hold 200 ns later and holds
rst from 210 to 270 ns, with the input returned to its baseline at 230 ns, as the transistor pile-up
bench does for each of its events. An arrival inside a frame adds its step to the input and gets no
readout of its own.

Each frame's held peak is compared with an isolated event of the same amplitude at the same clock
phase and first branch, run before the train, in % of full scale (202.22 mV, the isolated 500 mV
event at phase 0). The decision noise of the parameter file is on throughout, the references
included.

======================================================  ========
Count                                                      Value
======================================================  ========
arrivals                                                   10000
mean rate (Mevents/s)                                      3.278
frames, each opened by an arrival that found none open      5306
arrivals in a frame before its hold                         2618
arrivals in a frame after its hold, before its readout       898
arrivals under rst, after a readout                         1178
missed flags, low at the readout                             929
late flags, rising after the readout                         561
false flags, outside every frame or high at its start          0
isolated references missed                              0 of 200
======================================================  ========

=====================================  ======  ============  ====  ============  ============
Frames with                            Frames  Missed flags  Read  Worst (% FS)  Within 1% FS
=====================================  ======  ============  ====  ============  ============
alone until the readout                  2611             0  2611        -1.235          2603
a later arrival after the hold            663             0   663         1.082           660
a later arrival before the hold          1765           741  1024       271.537            22
a step while the clamps were still on     267           188    79       111.338             9
=====================================  ======  ============  ====  ============  ============

Against the pile-up row's 1% FS, the frames alone until their readout are missed, with 8 of 2611
beyond it. Without the noise such a frame would repeat its reference exactly, because the clamps
start every event from zero and the reference has the same phase, so these differences come from the
noise moving a hold by a clock. The row's own train, five events 300 ns apart, starts each event
after the clamps in the same way and cannot pile up in the model.

.. image:: record_pileup.png
   :alt: Pile-up on Poisson arrivals, plot drawn by records/records.py

Trim residual over drawn offsets
--------------------------------

Written by records/records.py from a run on 2026-12-24 of ``make record-trim TRIM_SIGMA_MV=4.9
TRIM_SEED=1 TRIM_DRAWS=300`` (87 s in Icarus), parameter files ``model/typical_fit.params``,
``model/slow_cold.params``, ``model/fast_hot.params``.

The run had no failure.

Each case draws 300 untrimmed offsets from a normal distribution of sigma 4.90 mV (seed 1), the same
draws in every case, and powers the model up for each, with the decision noise of its parameter
file. The sigma is the untrimmed figure of the transistor trim bench, which reads each sample to
about 4 mV either way, so it somewhat overstates the mismatch. A case gives the corner's fitted
parameters, a parity bias from the trim bench in place of the fitted one, and the step of every unit
current when cal_done ends the DAC's boost, counted positive when the units grow. Each corner runs
at the upper end of its measured bias and at the 0.1 mV target.

The search after is the logic's own: four votes a bit, two of each parity, decided again on six when
they split in any other way than one parity against the other, and a tie that holds the trial code
and leaves the centring current off. After cal_done, rst holds the clamps, and the bench ramps
branch A's sample from -2.5 to +2.5 mV over 300 ns with the noise off, since the transistor bench
has none. The model has no input of its own for a branch, so the bench adds the ramp to branch A's
sample just after the model takes it. Each parity's threshold is read as the trim bench reads it,
half-way between the last low decision and the reading after it, in steps of 0.33 mV, and the
residual of a draw is the worse parity.

The search before is the rule of c374109, run in the bench on the model's own comparator terms with
noise of the same size: three votes on parities P, Q and P, and a split voted again on Q, P and Q,
with the centring current on from cal_done. Its residual is the worse parity of those terms. For the
search after, the ramp's reading and the same terms agree to within 0.167 mV in every case.

========================  =========  ==============  =============  ==========  ============  ============  =========  ===========  ==================  ====  ======
Parameter file            Bias (mV)  Boost step (%)  Before within  Before p95  Before worst  After within  After p95  After worst  After worst, terms  Ties  Unread
========================  =========  ==============  =============  ==========  ============  ============  =========  ===========  ==================  ====  ======
model/typical_fit.params       0.50            -2.8        101/300       1.355         1.598       206/300      1.075       -1.408               1.265   274       0
model/typical_fit.params       0.50             2.6         90/300       1.366         1.548       208/300      1.075       -1.408               1.365   274       0
model/typical_fit.params       0.10            -2.8        294/300       0.647         0.959       300/300      0.592       -0.742               0.714   109       0
model/typical_fit.params       0.10             2.6        296/300       0.654         0.875       299/300      0.592        0.925               0.983   109       0
model/slow_cold.params         0.17            -2.8        292/300       0.699         0.896       297/300      0.592        0.925               0.811   146       0
model/slow_cold.params         0.17             2.6        291/300       0.674         1.081       297/300      0.592        0.925               0.894   146       0
model/slow_cold.params         0.10            -2.8        293/300       0.629         0.847       300/300      0.592       -0.742               0.703   109       0
model/slow_cold.params         0.10             2.6        296/300       0.592         1.011       298/300      0.592        0.925               0.824   109       0
model/fast_hot.params          1.00            -2.8          0/300       2.358         2.684         0/300      1.925       -2.075               2.087   300       5
model/fast_hot.params          1.00             2.6          0/300       2.400         2.648         0/300      1.925       -2.075               2.111   300       9
model/fast_hot.params          0.10            -2.8        284/300       0.752         0.918       298/300      0.592        0.925               0.793   101       0
model/fast_hot.params          0.10             2.6        291/300       0.712         0.966       299/300      0.592        0.925               1.064   101       0
========================  =========  ==============  =============  ==========  ============  ============  =========  ===========  ==================  ====  ======

Residuals are in mV, and within means within the offset row's 0.75 mV in every sample. A tie leaves
the centring current off, and its draw is counted under ties.

The row is missed in the model: 798 draws over all cases lie beyond 0.75 mV after the search.

.. image:: record_trim.png
   :alt: Trim residual over drawn offsets, plot drawn by records/records.py

Slow 100 mV event after the trim
--------------------------------

Written by records/records.py from a run on 2026-12-24 of ``make record-fall TRIM_SIGMA_MV=4.9
TRIM_SEED=1 TRIM_DRAWS=300`` (82 s in Icarus), parameter file ``model/slow_cold.params``.

The run had no failure.

Each case runs the trim record's 300 draws (seed 1, sigma 4.90 mV) with the long setting taken
during calibration. After each power-up a 100 mV step is read out 400 ns later three times: with the
centring current as the search leaves it, with the current forced off at the same code, and at the
code that the search of c374109 gives for the draw (as in the trim record) with the current forced
on, as its channel drove it. The step starts at one of 20 phases 1 ns apart, which covers both
branch parities, chosen by the draw's number. The search runs with the decision noise of the
parameter file, and the events run without it, as the transistor benches do.

Once armed, the easier parity decides a fall only when buf falls in one clock by more than the bias
plus the mean residual with its sign (m + b while A is new, b - m while B is new), and a 100 mV
long-setting event falls by at most about 0.14 mV a clock at slow_cold. An event is lost when flag
is low at the readout. Late is the time from buf's peak to trk's fall (negative when the hold came
first), and the drop is buf's peak less buf at trk's fall.

======================  =========  ==============  =======================  =============  ====================  ====  =================  ==============  ================  ================
Parameter file          Bias (mV)  Boost step (%)                 Centring  Centred draws  Needing over 0.14 mV  Lost  Late, median (ns)  Late, p95 (ns)  Late, worst (ns)  Drop, worst (mV)
======================  =========  ==============  =======================  =============  ====================  ====  =================  ==============  ================  ================
model/slow_cold.params       0.17            -2.8  as the search leaves it            154                    38    17               19.5           118.4             137.5             1.472
model/slow_cold.params       0.17            -2.8                      off              0                    22    12               10.0           106.8             137.5             1.472
model/slow_cold.params       0.17            -2.8        search before, on            300                    20     8               12.0           101.8             138.5             1.488
model/slow_cold.params       0.17             2.6  as the search leaves it            154                    26    15               17.5           110.5             136.5             1.456
model/slow_cold.params       0.17             2.6                      off              0                    28    16                9.5           112.2             137.5             1.893
model/slow_cold.params       0.17             2.6        search before, on            300                    16    12                3.5            98.7             134.5             1.945
model/slow_cold.params       0.10            -2.8  as the search leaves it            191                     0     0               -1.0            59.5              70.5             1.254
model/slow_cold.params       0.10            -2.8                      off              0                     0     0               -9.5            55.6              72.5             1.505
model/slow_cold.params       0.10            -2.8        search before, on            300                     0     0               -5.0            56.6              73.5             1.596
model/slow_cold.params       0.10             2.6  as the search leaves it            191                     0     0                0.0            60.5              74.5             1.176
model/slow_cold.params       0.10             2.6                      off              0                     0     0               -5.5            61.5              75.5             1.893
model/slow_cold.params       0.10             2.6        search before, on            300                     0     0              -12.0            59.7              74.5             1.945
model/slow_cold.params       0.00            -2.8  as the search leaves it            202                     0     0              -22.5            16.5              23.5             1.596
model/slow_cold.params       0.00            -2.8                      off              0                     0     0              -28.5            12.5              22.5             1.999
model/slow_cold.params       0.00            -2.8        search before, on            300                     0     0              -27.0            13.6              23.5             1.999
model/slow_cold.params       0.00             2.6  as the search leaves it            202                     0     0              -22.5            14.5              24.5             1.893
model/slow_cold.params       0.00             2.6                      off              0                     0     0              -27.5            13.5              21.5             2.110
model/slow_cold.params       0.00             2.6        search before, on            300                     0     0              -28.5            14.5              24.5             1.596
======================  =========  ==============  =======================  =============  ====================  ====  =================  ==============  ================  ================

With the centring current as the search leaves it, 32 events over all cases are lost.

.. image:: record_fall.png
   :alt: Slow 100 mV event after the trim, plot drawn by records/records.py
