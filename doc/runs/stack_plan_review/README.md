# Probes of the review of the changed stack plan

These are the probe scripts of the review of the changed plan in `doc/plan_stacks.rst`, which the review
ran against the kit's models alone, with ideal bias sources and sizes of its own where the plan gives none.
Each `pN.py` writes its decks for the corners of `run.py` (tt at 27 C, ss, ff, sf and fs at -40 and 125 C,
sf and fs at 27 C) into the working folder, runs them with ngspice and prints its figures. They are run from
this folder as `python3 pN.py` with `PDK_ROOT` set. The findings and their figures are in
`doc/design_review.rst` under "Review of the changed stack plan". The decks and logs are not kept.

| script | probe |
| --- | --- |
| `p2.py` | NMOS diodes at 10 uA (the CMFB's fast diode, old and new) and cascode candidates |
| `p3.py` | half of the follower pair (lvt 24/0.7 at 5 uA) at 0.22 and 0.62 V, and half of a folded first stage with its cascode gate fixed at 0.45 V |
| `p4.py` | the follower loop with the old and the folded first stage: operating point, AC loop and noise |
| `p4b.py` | the noise of the two follower loops |
| `p5.py`, `p5b.py`, `p5c.py` | the CMFB's fast path with an ideal integrator for its slow path: loop gain and a VOCM step, old and new sizes |
| `p6.py` | the trim tap (0.42/0.7 at 840 nA) and a half (4/0.5 at 28 nA), and an NMOS diode for the on-level |
