Simulation cost of CI
=====================

CI runs every bench of signoff/ilmdice.toml at the five corners, and the
sense bench's 30 mismatch samples at each. About 400 CPU-minutes went into
the CI run of 8b78472, two thirds of them in the 16 whole-macro runs (the
two pattern benches at five corners, access at five, rw250 at tt) and a
quarter in the 150 sense runs. On this 8-core machine that run took 85
minutes; a 2-core machine would need about 200, past CI's limit of 120.
This note records where the time goes and what was tried against it.

Where the time goes
-------------------

Every deck now prints ngspice's accounting (``.options acct``), except the
few that run their analyses from .control, and
``make costs`` (scripts/bench_costs.py) sums it by bench from a signoff run.
We compare settings by these counts, because wall time on this machine
varies by about 30% from run to run.

The access bench at tt is the reference (a copy of the run folder of the CI
run of 8b78472, run by hand with signoff's start-up file, extracted column,
25 December 2026). Of its 210.6 s of analysis, device evaluation (ngspice's load time)
is 141.6 s, the KLU factorisation 31.8 s and the truncation-error
estimate 9.7 s. It took 10,756 Newton iterations over 2,740 time points,
732 of them rejected.

The accepted points of the same run, taken from its raw file, fall where
the circuit switches:

- 1,079 of 2,007 in the 2.5 ns after each rising clock edge (sequencer,
  decoder, wordline, bitline, sense enable and output), and 705 in the
  2 ns after each falling edge (precharge, sense-enable reset, inputs).
  The other 3.5 ns of each cycle hold 133, and the start before the first
  edge 90.
- Steps are 10 to 20 ps throughout both busy windows. They are set by the
  truncation error at trtol 1, which the XSPICE bridges of the sequencer
  impose and the sense bench needs (simulator_tolerance.rst).
- A step that shrinks to less than 0.9 of the one before it follows a
  rejection or a breakpoint. There are 476 such places, spread over both
  busy windows, with no cluster at the edges of the sources or the
  bridges' 100 ps ramps. The source and bridge breakpoints cost a few short
  steps each (3 to 10 ps) and no rejection we could single out.
- The start under ``uic`` (0 to 1.9 ns, before the first clock edge) costs
  519 iterations, 4.8% of the access run and under 1% of a pattern run.
- ``itl4=40`` gave the same counts to the point, so no point is rejected for
  want of Newton convergence: every rejection is a truncation-error one.

Settings tried
--------------

Each line is one run of the access deck at tt (ss_cold where named) with
one setting added; access and splits are the bench's own figures (fast_ns,
robust_ns, split_fast_mv, split_robust_mv), and every run read its 80 bits
and started from its 256 cells. The issue's tolerance against the plain
run is 5 ps of access, 3 mV of split and equal bit counts.

=============================  ==========  ======  ========  ========  =======  =======  =======  =======
Setting                        iterations  points  rejected  analysis  fast     robust   split    split
                                                             time, s   ns       ns       fast mV  rob. mV
=============================  ==========  ======  ========  ========  =======  =======  =======  =======
none (tt)                      10,756      2,740   732       210.6     2.27017  2.32960  229.30   369.36
itl4=40                        10,756      2,740   732       209.1     2.27017  2.32960  229.30   369.36
.tran largest step 2 ns        10,737      2,733   732       210.6     2.27014  2.32897  229.50   369.36
xmu=0.4 (damped trapezoid)     10,865      2,752   753       210.9     2.25771  2.31485  228.74   367.17
method=gear                    14,995      4,039   1,175     294.5     2.27412  2.33289  228.72   369.38
bypass=0                       10,796      2,746   736       258.3     2.27003  2.32906  229.23   369.65
abstol=1e-11 vntol=1e-5        10,520      2,749   744       201.1     2.27022  2.32914  229.29   369.10
reltol=2e-3                    8,619       2,098   556       164.9     2.27178  2.33386  228.75   369.18
reltol=3e-3                    7,550       1,768   457       162.5     2.27995  2.34099  231.54   372.21
none (ss_cold)                 11,928      3,067   912       240.4     3.35798  3.48029  239.51   360.26
reltol=2e-3 (ss_cold)          9,236       2,220   595       191.6     3.36012  3.48214  239.65   359.47
=============================  ==========  ======  ========  ========  =======  =======  =======  =======

None of them is kept:

- Gear takes 40% more iterations. Damping the trapezoid moves the access
  by 12.5 ps and saves nothing.
- reltol is the only setting that cuts the work, 20% at 2e-3, and it does
  so by loosening the same truncation-error bound. At tt it moved the
  second robust read's split by 4.3 mV. At ss_cold it moved the write
  driver's idle drop (the write_driver_idle row, at most 100 mV) from 50.8
  to 91.5 mV. At 3e-3 the access moved by 9.8 ps.
- abstol and vntol together save 2.2% of the iterations and keep every
  figure within 1.4 mV and 0.5 ps at tt. They were not kept: the same pair
  moved the sense bench's offset by a step (sense_bench_cost.rst), and
  the gain is small.
- bypass is worth 18% and stays on.

Memory
------

Each kit MOSFET takes about 0.8 MB once the deck is read, whatever the
circuit does: 500 nfet_01v8 instances alone took 408 MB. ngspice copies the
kit's binned model cards into every instance of the kit's subcircuit and
does not prune the unused bins under the kit's scale option (writing w and
l with units makes every bin miss). A whole-macro run therefore holds
4.25 GB, and memory, not cores, sets how many run at once. .ci/run now
takes signoff's -j from scripts/ci_jobs.py: the cores it may use, and no
more runs than MemAvailable holds at 4.5 GB each (5 on this machine, 2 on
a 2-core machine with 24 GB).

The sense bench
---------------

The sense bench's offset search runs seven cycles at the reads' 6 ns
period. Shortening it to 5.5 ns, the most that the sense enable, the
precharge's return and the input clamp allow at ss_cold, saved at most
1.6% of the iterations summed over 30 samples, because a search cycle's
230 or so time points sit on its switching events and hardly any on the
quiet end of its high phase. It also moved the offset at ss_cold by up to
6.8 mV against the CI run, so the 6 ns period stays. The runs, and an open
point they showed (near its offset the amplifier decides so slowly at
ss_cold that the search's window can catch dout while it moves), are in
sense_bench_cost.rst.

What CI costs now
-----------------

A clean clone of 0cc4e77 ran .ci/run on two cores (``taskset -c 0,1``, -j 2
from ci_jobs.py) in 179.7 minutes, with every figure of its values.csv equal
to the CI run of 8b78472. Its ngspice runs took 350 minutes, 218 of them in
the ten pattern runs (1,161 to 1,468 s of analysis each), 90 in the sense
bench's 150 runs and 32 in access and rw250. The README gives the table by
bench.

So CI as specified does not fit a 2-core machine at this accuracy. The
pattern runs alone take 109 minutes on two cores, and the whole-macro and
sense decks spend their time on the circuit's switching at the tolerance
that their figures need. What would make it fit is outside this project's
reach: a longer limit or more cores for CI, a simulator that evaluates the
kit's devices faster, or fewer whole-macro runs in the specification. None
of these was done here. This change was not run on eight cores; its decks
cost what they did in the CI run of 8b78472 (85.0 minutes at -j 5).
