.. ----------------------------------------------------------------------------
.. cosim_path_case.rst  supply decks ran without ctrl in a clone with capitals
.. ----------------------------------------------------------------------------

=====================================================
Supply decks ran without ctrl in a clone with capitals
=====================================================

1. Failure
==========

In the fresh-clone CI run at commit 3ce330a, whose clone folder was named
with capital letters (/tmp/ci.vYue), every macro deck of the supply bench
printed "Unable to open input file" for the compiled ctrl, in a path written
all in lower case. d_cosim then ran with no logic, PD never reached the
analog, and the decks read about 500 uA in PD, with CH1 never moving. At
ss_cold and 85 C the deck hung with no CPU time. The decks of the other
benches were not hit: signoff copies the compiled ctrl into each run folder
under a lower-case name before it runs a plain deck, and the scratch runs of
the supply bench were made in /work/main, which has no capital.

2. Cause
========

ngspice reads a model's string parameters in lower case, so the path in
d_cosim's sim_args lost its capitals. The supply bench composes its own
decks (it is a command bench) and put the project's root, as it stood, into
that path.

3. Fix
======

scripts/supply_bench.py links the project's root into each run folder under
the lower-case name "project" and writes the relative path into the deck, so
no capital reaches ngspice. A run whose log says that d_cosim could not open
its file, or that its port counts do not match, now fails. The script's tests
hold both cases. A scratch clone in /tmp/Verify.AB ran the bench at tt
through ``signoff sim`` (figures in the README).
