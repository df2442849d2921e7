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
MODEL_PARAMS=model/typical.params`` (1 s in Icarus), parameter file ``model/typical.params``.

The run had no failure.

Steps from 20 to 600 mV, 10 mV apart, are run one at a time at each setting. Each starts at phase 0
of the clock, with branch A taking the first sample, and is read out 200 ns after the step (400 ns
at the long setting). The channel is calibrated once at power-up (code 59), and the decision noise
of the parameter file is on. Held levels count from the held baseline before the first event, and
full scale is each setting's own held peak at 500 mV. A step whose flag is low at the readout is
missed.

The INL row is the largest deviation from the best-fit line over 100 to 500 mV at the short setting.
Every step is shown against that line, and the flagged steps of the whole range also get a best-fit
line of their own. The long setting is shown beside the short one, though the row holds the short
one only.

=========================================  ======  ======  =====  ===
Figure                                      Short    Long  Limit  Row
=========================================  ======  ======  =====  ===
full scale, held at 500 mV (mV)            201.90  204.14
slope of the line, 100 to 500 mV           0.3971  0.4008
INL, 100 to 500 mV (% FS)                   0.694   0.675    1.0  met
INL of the flagged steps, own line (% FS)   0.641   0.645
missed steps (mV)                            none  20, 30
=========================================  ======  ======  =====  ===

=========  ===============  ======================  ==============  =====================
Step (mV)  Short held (mV)  Short from line (% FS)  Long held (mV)  Long from line (% FS)
=========  ===============  ======================  ==============  =====================
20                   11.40                  -0.027          missed                      -
30                   15.50                   0.033          missed                      -
40                   19.42                   0.010           19.19                 -0.083
50                   23.52                   0.072           23.53                  0.075
60                   27.53                   0.091           27.40                  0.009
70                   31.25                  -0.033           31.30                 -0.045
80                   35.55                   0.130           35.46                  0.033
90                   39.18                  -0.035           39.36                 -0.019
100                  43.15                  -0.036           43.59                  0.086
110                  47.58                   0.188           47.34                 -0.037
120                  51.59                   0.208           51.33                 -0.047
130                  55.60                   0.227           55.46                  0.012
140                  59.03                  -0.040           59.13                 -0.155
150                  63.00                  -0.041           63.67                  0.105
160                  66.97                  -0.042           67.08                 -0.186
170                  70.93                  -0.043           71.69                  0.110
180                  74.90                  -0.045           75.46                 -0.008
190                  78.87                  -0.046           79.01                 -0.234
200                  82.20                  -0.365           83.73                  0.118
210                  87.68                   0.383           87.46                 -0.021
220                  90.07                  -0.399           91.74                  0.112
230                  94.01                  -0.416           95.46                 -0.029
240                  99.71                   0.441           99.76                  0.116
250                 102.68                  -0.052          103.80                  0.132
260                 106.65                  -0.053          106.84                 -0.344
270                 110.62                  -0.054          111.83                  0.137
280                 113.69                  -0.501          115.84                  0.140
290                 118.56                  -0.057          118.77                 -0.391
300                 122.53                  -0.058          123.87                  0.145
310                 126.49                  -0.059          127.88                  0.148
320                 130.46                  -0.060          131.86                  0.133
330                 135.28                   0.359          135.91                  0.153
340                 139.27                   0.370          139.46                 -0.074
350                 142.37                  -0.063          143.94                  0.158
360                 146.34                  -0.064          147.76                  0.066
370                 151.84                   0.694          151.97                  0.164
380                 154.27                  -0.066          155.45                 -0.091
390                 158.24                  -0.067          159.99                  0.169
400                 162.21                  -0.069          163.45                 -0.099
410                 166.18                  -0.070          166.48                 -0.580
420                 170.15                  -0.071          172.03                  0.177
430                 174.12                  -0.072          175.45                 -0.111
440                 178.09                  -0.073          180.06                  0.182
450                 183.21                   0.498          184.07                  0.185
460                 186.02                  -0.075          187.45                 -0.123
470                 189.99                  -0.076          190.33                 -0.675
480                 193.96                  -0.077          196.11                  0.193
490                 197.93                  -0.078          199.86                  0.066
500                 201.90                  -0.079          204.14                  0.198
510                 207.18                   0.568          207.45                 -0.144
520                 209.83                  -0.082          211.45                 -0.148
530                 213.80                  -0.083          214.87                 -0.435
540                 217.77                  -0.084          220.20                  0.209
550                 223.15                   0.614          224.21                  0.212
560                 225.71                  -0.086          227.45                 -0.165
570                 231.14                   0.638          231.45                 -0.169
580                 233.65                  -0.088          235.45                 -0.173
590                 239.13                   0.661          240.26                  0.222
600                 241.58                  -0.090          243.45                 -0.181
=========  ===============  ======================  ==============  =====================

.. image:: record_linearity.png
   :alt: Held-peak linearity, plot drawn by records/records.py

Capture error over the event phase
----------------------------------

Written by records/records.py from a run on 2026-12-24 of ``make record-capture
MODEL_PARAMS=model/typical.params`` (under 1 s in Icarus), parameter file ``model/typical.params``.

The run had no failure.

Lone steps of 100, 300 and 500 mV at the short setting start at every 0.5 ns of a 20 ns window,
which covers each phase of the 10 ns clock with either branch taking the first sample. The phase is
the step's time within the clock, counted from 0.5 ns before phi1 rises, as in the transistor
benches. The capture error is the held peak less the model's own buffered peak, both from their
baselines before the first event, in % of full scale, the held peak of a 500 mV step at phase 0 with
branch A first (201.90 mV). A missed flag counts 100% FS. The decision noise of the parameter file
is on.

The worst error is 1.623% FS (100 mV, phase 6.0 ns, branch B first), so the capture row's 1% FS is
missed. 61 of 120 events lie beyond it, and 0 were missed.

=========  ============  ============  ===========  ======
Step (mV)  First branch  Worst (% FS)  Mean (% FS)  Events
=========  ============  ============  ===========  ======
100                   A         1.621        1.450      20
100                   B         1.623        1.364      20
300                   A         1.429        1.045      20
300                   B         1.289        0.923      20
500                   A         1.156        0.472      20
500                   B         0.961        0.654      20
=========  ============  ============  ===========  ======

Each event's error in % FS, by phase:

==========  =========  =========  =========  =========  =========  =========
Phase (ns)  100 mV, A  100 mV, B  300 mV, A  300 mV, B  500 mV, A  500 mV, B
==========  =========  =========  =========  =========  =========  =========
0.0             1.405      0.467      1.395      1.161      0.155      0.791
0.5             1.612      1.537      0.802      0.802      0.817      0.817
1.0             1.419      1.542      0.823      0.823      0.227      0.843
1.5             1.426      1.547      0.844      1.207      0.262      0.262
2.0             1.552      1.602      0.865      0.404      0.297      0.892
2.5             1.440      1.557      1.422      1.236      0.332      0.332
3.0             1.122      1.594      0.907      0.453      0.366      0.938
3.5             1.621      1.304      1.429      0.927      0.400      0.961
4.0             1.460      1.313      0.947      1.276      0.433      0.433
4.5             1.467      1.321      0.966      1.289      0.465      0.465
5.0             1.578      1.473      0.985      0.985      0.498      0.498
5.5             1.582      1.167      1.312      1.005     -0.187      0.529
6.0             1.344      1.623      1.324      1.023      0.560      0.560
6.5             1.590      1.185      1.334      1.042      1.079      0.591
7.0             1.593      1.622      0.645      1.060      0.621      0.621
7.5             1.596      1.504      0.668      0.172      1.112      0.651
8.0             1.375      1.510      1.363      1.095      0.680      0.680
8.5             1.038      0.843      1.372      0.225      0.044      0.709
9.0             1.390      1.521      0.736      1.129      1.156      0.737
9.5             1.398      1.057      0.758      1.145      0.119      0.764
==========  =========  =========  =========  =========  =========  =========

.. image:: record_capture.png
   :alt: Capture error over the event phase, plot drawn by records/records.py

Pile-up on Poisson arrivals
---------------------------

Written by records/records.py from a run on 2026-12-24 of ``make record-pileup
MODEL_PARAMS=model/typical.params PILEUP_SEED=1 PILEUP_ARRIVALS=10000`` (44 s in Icarus), parameter
file ``model/typical.params``.

The run had no failure.

Arrivals come from a Poisson process at 3.3 Mevents/s (seed 1), each a step of 100, 200, 300, 400 or
500 mV drawn with equal chance, at the short setting. Arrival times are rounded to 0.5 ns. The
readout side opens a frame at each arrival that finds none open, reads hold 200 ns later and holds
rst from 210 to 270 ns, with the input returned to its baseline at 230 ns, as the transistor pile-up
bench does for each of its events. An arrival inside a frame adds its step to the input and gets no
readout of its own.

Each frame's held peak is compared with an isolated event of the same amplitude at the same clock
phase and first branch, run before the train, in % of full scale (201.90 mV, the isolated 500 mV
event at phase 0). The decision noise of the parameter file is on throughout, the references
included.

======================================================  ========
Count                                                      Value
======================================================  ========
arrivals                                                   10000
mean rate (Mevents/s)                                      3.278
frames, each opened by an arrival that found none open      5306
arrivals in a frame before its hold                         2306
arrivals in a frame after its hold, before its readout      1210
arrivals under rst, after a readout                         1178
missed flags, low at the readout                             518
late flags, rising after the readout                         321
false flags, outside every frame or high at its start          0
isolated references missed                              0 of 200
======================================================  ========

=====================================  ======  ============  ====  ============  ============
Frames with                            Frames  Missed flags  Read  Worst (% FS)  Within 1% FS
=====================================  ======  ============  ====  ============  ============
alone until the readout                  2611             0  2611        -1.442          2562
a later arrival after the hold            839             0   839        -1.399           822
a later arrival before the hold          1589           348  1241       273.336            31
a step while the clamps were still on     267           170    97       209.284            11
=====================================  ======  ============  ====  ============  ============

Against the pile-up row's 1% FS, the frames alone until their readout are missed, with 49 of 2611
beyond it. Without the noise such a frame would repeat its reference exactly, because the clamps
start every event from zero and the reference has the same phase, so these differences come from the
noise moving a hold by a clock. The row's own train, five events 300 ns apart, starts each event
after the clamps in the same way and cannot pile up in the model.

.. image:: record_pileup.png
   :alt: Pile-up on Poisson arrivals, plot drawn by records/records.py

Trim residual over drawn offsets
--------------------------------

Written by records/records.py from a run on 2026-12-24 of ``make record-trim
MODEL_PARAMS=model/typical.params TRIM_SIGMA_MV=4.9 TRIM_SEED=1 TRIM_DRAWS=300`` (6 s in Icarus),
parameter file ``model/typical.params``.

The run had no failure.

Each of 300 draws gives the model an untrimmed offset from a normal distribution of sigma 4.90 mV
(seed 1), then powers it up and lets the search run with the decision noise of the parameter file
(0.288 mV rms). The sigma is the untrimmed figure of the transistor trim bench, which reads each
sample to about 4 mV either way, so it somewhat overstates the mismatch.

After cal_done, rst holds the clamps, and the bench ramps branch A's sample from -2.5 to +2.5 mV
over 300 ns with the noise off, since the transistor bench has none. The model has no input of its
own for a branch, so the bench adds the ramp to branch A's sample just after the model takes it,
where the trim bench drives that branch's input apart. Each parity's threshold is read as the trim
bench reads it, half-way between the last low decision and the reading after it, in steps of 0.33
mV. The residual of a draw is the worse parity, against the offset row's 0.75 mV in every sample.
The model's offset does not depend on the level, so the bench's ramps at 40 and 200 mV above the
baseline would read the same and are not run. The residual that the model's own terms give (offset,
trim code, centring current and parity bias) is shown as well, as a check of the reading.

==================================================  =============
Figure                                                      Value
==================================================  =============
draws                                                         300
draws read                                                    300
draws within 0.75 mV                                          237
worst residual (mV)                                         1.258
95th percentile of the residual (mV)                        0.925
A new, mean and sigma (mV)                           0.564, 0.266
B new, mean and sigma (mV)                          -0.102, 0.267
sigma of the drawn offsets (mV)                             5.177
codes                                                    35 to 93
largest reading against the model's own terms (mV)          0.166
draws within 0.75 mV by the model's own terms                 232
worst residual by the model's own terms (mV)                1.358
==================================================  =============

The row is missed: 63 of 300 draws lie beyond 0.75 mV.

.. image:: record_trim.png
   :alt: Trim residual over drawn offsets, plot drawn by records/records.py
