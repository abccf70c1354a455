.. ----------------------------------------------------------------------------
.. finger_cost.rst  extracted core slowed every whole-filter run
.. ----------------------------------------------------------------------------

=====================================================
Extracted core slowed every whole-filter run
=====================================================

1. Failure
==========

With the op-amp and CMFB simulated from Magic's extraction, the whole filter
held 422 transistors against 296 on the schematic. A scratch 55 us copy of the
response deck at tt took 160.5 s of analysis time, and 139.8 s in a second
run (rusage in ngspice, extracted layout).

2. Cause
========

Magic extracts every finger of a multi-finger device as a transistor of its
own, and every shorted dummy as well. The op-amp drawn with 25 transistors
is extracted as 67: M7 to M10 with 10 fingers each, M3 to M6 with 2 each, and
two dummies in the input-pair well. Each PSP instance adds seven internal
nodes, so the three op-amps of the filter added 126 transistors and 882
circuit equations. The CMFB has no multi-finger device.

3. Fix
======

The core is simulated from the project's own C-only extraction
(scripts/extract_core.py). Parallel fingers with the same model and l and
with drain, gate, source and bulk on the same nets, in either drain and source
order, are merged into one device. Their w, ng, junction areas and perimeters
are summed, so the kit's PSP model simulates them through nf. Devices with
all four terminals on one net are dropped, because they carry no current and
no charge. Every coupling capacitor is kept.

The following table gives the results of the two extractions. The response
figures come from scratch copies of the response deck at tt run in pairs at
the same time, and the margins from signoff run of the core configuration
and signoff sim of the core_stability bench (extracted layout).

=============================  ============  ============
Figure                         Magic         Merged
=============================  ============  ============
Op-amp transistors             67            25
Filter transistors             422           296
Circuit equations              3,685         2,803
Analysis time, first pair      160.5 s       124.2 s
Analysis time, second pair     139.8 s       102.6 s
core_pm_dm at tt               67.39 deg     67.39 deg
core_pm_dm at ss_cold          76.36 deg     76.36 deg
core_pm_dm at ff_hot           60.28 deg     60.29 deg
=============================  ============  ============

The timepoints stayed within 0.5 %, and the differential outputs of the
second pair differ by 2.6 uV rms over the record, with a peak output of
45 mV. The first pair ran before zero-valued capacitors were left out of the
merged netlist.
