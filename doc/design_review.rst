Design review findings
======================

This table carries the findings of the design review of the architecture
(DR1 to DR24 and DR27 to DR31) and the findings made while the cell benches,
the device fits, the sizing, the layout check, the corner crossings and the
filter's binding rows, the scheme cells and the scheme study were built
(P1 to P11), and one in the filter's datasheet (P12). The two cases of the second
review of the plan are DR13 (crossings that run only the op bench) and DR14
(a one-sided target). Severity is high where a
block out of its specification could be signed off or a met row could never
pass, medium where a check would mislead but a later check would still catch
the fault, and low where only the plan is affected.

A finding whose part is not built yet is listed in ``signoff/pending`` under
``amiflatgm:review:ID``. DR25 and DR26, which concern the bias generator
and the filter fed by it, stand there until those parts are built. Where a row gives sign-off figures of the cell,
they come from ``signoff run signoff/symdiff_ota.toml`` in the CI run of a
fresh clone of commit 07f4932, after extraction, at the five corners of the
specification, unless the row names another run. The CI run of commit
8221f15 gave the same figures for every row but gm_vs_tool, which the range
model changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR1
     - A least-area choice gives the cell diode degeneration, whose tail
       node sits below ground with the inputs at vdd/2.
     - high
     - The cell's sizing (``amiflatgm size``) is fixed to symmetric
       diffusors. ``amiflatgm topology`` offers diode degeneration only
       when its tail node, two gate-source drops below the input common
       mode at half the lowest supply, lies at least 4 Ut above the rail
       in the slow and cold fit. At 1.62 V the node is at -157 mV, so the
       scheme is refused although it reaches +/-53.3 mV.
     - Tests ``review-DR1-1`` to ``review-DR1-3`` (the refusal at
       +/-40 mV, the node against a hand calculation, the cell's scheme)
       and ``sizing-topology_choice-1``.
   * - DR2
     - A reference diode inside the cell draws 10 nA of its own and hides a
       per-cell current.
     - high
     - The cell takes an ``nbias`` gate line. Each bench feeds it from a
       diode-connected nfet of the tail size carrying Ib/2, outside the
       cell's vdd pin.
     - Sign-off run: supply_current at most 20.36 nA (ff_hot) and
       bias_delivered at least 19.08 nA (ss_cold). The fault
       ``tail_drain_open_bias`` is caught at 12.56 to 13.28 nA.
   * - DR3
     - The offset row ran its mismatch samples at tt only.
     - high
     - The locked row names all five corners.
     - Sign-off run: 40 sample runs at each of the five corners (200 run
       folders), sigma 2.10 to 2.18 mV. Bench tests ``bench-offset-*``.
   * - DR4
     - Views rebuilt in place compare with themselves.
     - medium
     - ``make views`` sizes the cell into ``build/views/symdiff_ota/``,
       and ``make cell`` is the only target that writes
       ``cells/symdiff_ota/``. The first line of each view names the
       sizing command without its output folder, so both copies are equal.
       The bench decks, the fit table and the output-conductance table are
       rebuilt into ``build/`` the same way.
     - Tests ``review-DR4-1`` to ``review-DR4-3``. Sign-off's rebuilt
       check compares the four views, the five decks and both tables in
       every CI run (11 items).
   * - DR5
     - A crossing at sf or fs finds no fitted kappa, so gm_vs_tool is void
       there.
     - medium
     - ``amiflatgm fit`` fits both devices at tt, ss, ff, sf and fs, each at
       -20, 27 and 85 C, into the committed table ``benches/fit/fits.tsv``.
     - Test ``review-DR5-1`` finds all 30 fits in the table. Sign-off's
       rebuilt check compares it with a fresh fit in every CI run.
   * - DR6
     - The untrimmed cutoff cannot hold 10 % at the MiM corners.
     - high
     - The filter's specification adds ss_cold_caphigh and ff_hot_caplow.
       ``amiflatgm filter`` predicts the untrimmed cutoff at every corner
       from the kit's MiM corners, 862.8 to 1159.8 Hz, and the bias trim
       that brings each to 1 kHz, 0.862 to 1.159 of Ib. The cutoff row is
       a stretch row and is measured untrimmed at all seven corners in
       every CI run. After extraction (CI run of commit 9da7a48) it spans
       792.2 to 1097.1 Hz and needs a trim of 0.912 to 1.262.
     - Test ``filter-sizing-6`` (the prediction at a capacitor corner
       against a hand calculation), the sign-off of the filter in every CI
       run, and ``doc/gmc_lowpass.md``. The two corners that miss stand in
       ``signoff/pending`` as ``amiflatgm:filter:cutoff:ss_cold`` and
       ``amiflatgm:filter:cutoff:ss_cold_caphigh`` with their figures,
       which ``amiflatgm stretch`` holds against the sign-off run in every
       CI run.
   * - DR7
     - The first steps were far larger than a working session.
     - low
     - Each issue ends in one sign-off or simulation run. This is a matter
       of planning, so no test covers it.
     - The sign-off run of the cell on commit 2e8c27c, faults included,
       took 15 s of wall time on this machine (``nproc`` gives 8).
   * - DR8
     - A failing post script voids the whole dc bench.
     - high
     - The dc bench has no post script. The gm_vs_tool row takes its
       figure from the bench ``gmtool``, whose post script alone reads the
       parameter file.
     - Tests ``review-DR8-1`` and ``review-DR8-2``: with the parameter
       file removed, the gmtool run fails and the dc run of the same
       project still gives ``gm0_ns`` and ``flat_mv``, and the
       configuration gives the dc bench no post script.
   * - DR9
     - The flatness root finders land on the mirror root or a singular
       point.
     - high
     - The tool solves the pair schemes in L = ln m on L > 0, and a bracket
       given in m is folded onto that side, so [1/M, M] becomes
       [0.001, ln M]. For three pairs r is eliminated from G''(0) and only
       G(0) is bisected. With r eliminated, G(0) also vanishes at
       L = 0 (m = 1, r = -2, where IDM divides by zero), so the search never
       starts below L = 0.001. A bracket without a sign change stops with
       "no sign change of the flatness equation".
     - Tests ``equations-two_pairs-4`` to ``-6`` and ``-8``,
       ``equations-three_pairs-4`` to ``-6`` (starts at m = 1, brackets
       [1/M, M] for M of 10, 100 and 1e4, a bracket [0.5, 2] with no
       root).
   * - DR10
     - Listing a crossing miss either fails CI or hides a met row.
     - medium
     - A miss at a crossing is a row of the crossing file limited to that
       one corner (``cutoff_fs_cold_low`` with ``corners =
       ["fs_cold_low"]``, for example) with its own pending row
       ``amiflatgm:crossings:gmc_lowpass:fs_cold_low``. The block's own
       rows and the signoff rows of its pending list are unchanged, so
       the cutoff row goes on judging the seven corners of the filter in
       CI.
     - Test ``review-DR10-1`` (every crossing row of the pending list has
       a row limited to its corner, and the reverse). The run of ``make
       crossings`` on commit 44461a5 (the Corner crossings report)
       gave the three misses that are listed.
   * - DR11
     - The project's own pending rows are never found stale.
     - medium
     - The test runner fails an own row whose tests all pass. The
       filter's rows of a stretch row at a corner
       (``amiflatgm:filter:ROW:CORNER``) are held against the figures of
       the filter's sign-off run by ``amiflatgm stretch``, which
       ``make test`` runs after it, and a listed row whose corner meets its
       window fails there. ``make release`` refuses while any row of
       ``signoff/pending`` stands, names each one, and lets a row stand
       only as DR22 allows. It refuses a tree with uncommitted changes as
       well, so a row cannot be dropped from the list for a release
       alone.
     - Tests ``runner-item-1`` and ``runner-item-2``,
       ``stretch-listed-2`` (a stale filter row) with the rest of
       ``tests/stretch.test``, and ``review-DR11-1`` to ``review-DR11-3``
       (every row of the committed list named in a copy of the project,
       an own row without a figure, a row of sign-off's own) with the
       rest of ``tests/release.test``.
   * - DR12
     - The guard-ring check was tested only on a removed ring.
     - high
     - The check in ``layout/check_layout.py`` looks for a p+ tap ring
       whose hole holds every NMOS gate, so a ring cut open anywhere
       fails like a removed one. The cut case opens the ring's diffusion
       over 0.4 um and leaves its li and metal joined.
     - Tests ``layout-guard_ring_check-2`` (removed) and ``review-DR12-1``
       (one gap), and the fault ``guard_ring_missing``.
   * - DR13
     - The corner crossings ran only the op bench, which sees the supply
       current and not a lost linear range, gain or offset.
     - high
     - ``make crossings`` runs every bench of the block's configuration
       at every crossing: op, dc, offset (40 samples), gain and gmtool for
       the cell, ac, thd and op for the filter, with sf and fs at -20 and
       85 C and at 1.62 and 1.98 V. The filter adds ff at 85 C with the
       capacitors high and ss at -20 C with them low, at both supplies.
     - Tests ``review-DR13-1`` and ``review-DR13-2`` (the plan and the
       corners of both crossing files), ``crossings-symdiff_ota-1`` and
       ``crossings-gmc_lowpass-1`` (the committed report holds every
       crossing with every row). In the run of commit 44461a5 the cell
       met every row at all 10 crossings. At the case's own corner
       (fs, -20 C, 1.62 V) it gave a supply current of 19.08 nA, a range
       of 46 mV, a gain of 45.18 dB and an offset sigma of 2.11 mV. The
       worst range was 44.5 mV (sf, -20 C, 1.62 V), and the worst gain
       44.26 dB (ff, 85 C, 1.62 V). The run of commit cbab850 gave the
       same figures for the cell and met every binding row of the filter
       at its 14 crossings.
   * - DR14
     - The tool's linear-range target was not one-sided, so the plain pair
       met a 40 mV target with +/-20.4 mV.
     - high
     - A target is the input on each side. ``amiflatgm schemes --target``
       and ``range::meets`` hold it against LR/2. At Ut = 21.8 mV,
       kappa = 0.7 and MMGR = 0.9 the plain pair reaches 20.4 mV a side
       and is rejected for +/-40 mV, while symmetric diffusors pass.
     - Tests ``review-DR14-1`` to ``review-DR14-4``.
   * - DR15
     - A crossing row in the block's configuration breaks CI, and a mended
       crossing keeps no row. A row limited to a crossing corner is
       refused where the corner is not defined, and defining it makes
       every locked row judged there.
     - medium
     - The crossings are corners of ``signoff/crossings/NAME.toml``, which
       includes the block's own configuration, so no crossing is defined
       where CI runs. A mended crossing becomes a corner of the block's
       own configuration with its reason. One not mended keeps a row of
       the crossing file limited to that corner, listed as
       ``amiflatgm:crossings:NAME:CORNER``. No crossing has been mended
       yet, because the cell met every row and the filter's misses were
       not mended (P7).
     - Test ``review-DR15-1`` (no crossing is a corner of a block's own
       configuration, and every limited row of a crossing file names
       crossings only).
   * - DR16
     - The ratio sweep cannot see the band edge on the hot corners. At
       m = 0.3 and 85 C the closed form gives 104.5 mV and the circuit
       about 98 to 104 mV, so the edge lies at or past the end of a
       +/-100 mV sweep, and a printed 100 mV would look like a model error.
     - medium
     - The sweep runs its own bench ``benches/ratio_sweep/dcspan.spice``,
       whose span is a parameter (+/-250 mV, in 0.1 mV steps), and the
       specification's dc bench keeps +/-100 mV. A side whose Gm never
       leaves the band gives a lower bound, which the report marks with
       >= and never scores. The tool's band search runs to x = 10, past
       t = 3. In the sweep of commit 321fdae (``make ratio-sweep``,
       ``doc/ratio_sweep.md``) every side left the band inside the
       span, and m = 0.3 at 85 C gave 91.4 mV (ss_hot) and 90.7 mV
       (ff_hot).
     - Tests ``ratio_sweep-bound-1`` to ``-3``, ``ratio_sweep-read-3``
       (a folder with no figure), ``ratio_sweep-read-5`` (a garbled
       figure line) and ``band-edge-3`` (a band left past t = 3).
   * - DR17
     - A corrected range model moves the flat ratio off 1:2. Fitted from
       the sweep, the circuit acts as an effective ratio of 0.54 to 0.59
       at a drawn 0.5, and put into the flatness solver that would draw
       the cell at about 0.45.
     - high
     - The flatness solve and the Release 1 tests keep the paper's
       closed form, and the cell stays at 2:4. The correction, the closed
       form at the effective ratio m rho / sigma with kappa, sigma and rho
       of the kit's operating point (``benches/fit/point.tsv``), serves
       only the band range, the target check and the Gm0 prediction. The
       parameter file names the model and gives the corrected band and
       G''(0)/G(0) of the drawn ratio as figures of their own
       (``range_corrected``: 46.76 mV at sf and -20 C, effective ratio
       0.549, G''(0)/G(0) = -0.031).
     - Tests ``sizing-rounding_error-4`` (drawn 2:4), ``equations-*``
       (the closed form), ``sizing-symdiff_ota-26`` (the effective ratio),
       ``views-parameters-2`` (the model and its figures in the parameter
       file) and the rebuilt check of the cell views.
   * - DR18
     - Ten offset samples cannot judge a crossing. A 10-sample sigma
       spreads by about 24 %, so a crossing whose true sigma is 6 mV reads
       at or under 5 mV about 28 % of the time.
     - high
     - The cell's crossing file carries the row
       ``offset_sigma_crossings``, the specification's statistic (sigma of
       40 fixed-seed samples, at most 5 mV) at every crossing corner, and
       ``offset_mean_crossings``, their mean, as a stretch row.
     - Test ``review-DR18-1``. In the run of commit 44461a5 the sigma was
       2.10 to 2.18 mV at the 10 crossings, worst 2.18 mV at fs, 85 C and
       1.62 V, and the mean -1.32 to +1.31 mV.
   * - DR19
     - A trim mirror with a turnaround from vdd would break both of the
       filter's supply rows: at ff_hot the cells and the trim would draw
       about 72 nA against the 60 nA row, and with one cell open tt would
       still read about 39.8 nA, over the 30 nA floor.
     - high
     - The trim sits on the reference side. The reference current enters
       the block's nbias pin and flows into a binary-weighted array of
       diode-connected nfet units (W = 1 um, L = 20 um, the tail's width
       and the kit's longest single device), which forms the cells' nbias
       line; five static pins switch its bits. The array draws nothing
       from vdd. Bit k is a stack of 2^(4-k) units in series behind its
       switch, so the least significant bit is weak without a narrow or
       over-long device, and three fixed units stay on. ``amiflatgm
       filter`` takes the stacks' weights and the unit's current against
       the tail's from the operating-point table. It sizes the array to
       cover the predicted spread of the bias factor (0.8623 to 1.1590),
       what the extracted wiring takes off the cutoff (up to 5.1 %) and
       3 % each way for its own weights, 0.8364 to 1.2579, in steps of at
       most 4 % of Ib. The result is 5 bits, 3 fixed units and a reference of
       17 nA at 27 C (PTAT), a range of 0.8009 to 1.3478, a greatest step of
       3.28 % and the nominal code 15 (0.99867).
     - Tests ``trim-*`` of ``tests/filter.test`` (widths and the widest
       step by hand, the array at both ends by hand, a step limit a hair
       either side of the chosen array's step, a range that no array
       covers, the nearest code from either side and a tie),
       ``filterbench-op-tail-1`` (one cell's tail open, ``tests/cases/filterbench/tail_open.patch``:
       29.92 nA at tt and 24.45 nA at ss_cold against the 30 nA floor) and
       ``filterbench-*-deck-2`` and ``-bias-*``. ``signoff run
       signoff/gmc_lowpass.toml`` in the CI run of commit 7880e92 (SIGNOFF
       PASS): DRC and LVS clean with the array drawn, supply 32.66 to
       48.79 nA after extraction.
   * - DR20
     - The topology check could fail a correct tool. Run at its own
       control voltage, the single diffusor reaches far more than the
       schemes picked before it, and diode degeneration at its raised
       common mode reaches about 53 mV at less area than symmetric
       diffusors. Held to "no smaller scheme meets", most targets from
       +/-22 to +/-60 mV would be false misses, and the easy mend would be
       to offer those schemes and give up the bias rules.
     - medium
     - ``make topology-check`` (``amiflatgm topology-check``) holds each
       refused scheme to the reason it was refused. An offered scheme that
       the pick passes over must fall short of the target with the guard on
       its measured band at the fifteen corners (design review DR24). A
       scheme refused for its bias runs at the pick's conditions, the
       inputs at vdd/2 and no control voltage: diode degeneration at vdd/2
       instead of its raised common mode, the single diffusor with its gate
       on vdd. It must show the refusal at some corner of the
       specification with a tail node under 4 Ut, a band that misses the
       target, or a band under half of its band at its own conditions in
       the scheme study, and those own figures are given beside and judge
       nothing. Every area is the scheme cell's, from the committed cell's
       row and overhead model, which the topology command takes as well.
     - Tests ``topocheck-*`` (a pick just either side of the guard, a pick
       that passes over a smaller cell which clears, no pick with and
       without a cell that clears, the least band in both orders, the
       order of area, a refusal for bias shown by a tail node, a collapse
       or a miss and one that the circuit does not show, tables missing,
       garbled, short of a corner or with a corner twice) and
       ``topology-tsv-*``. ``make topology-check`` on commit f8119bf: every
       refusal held at all 362 targets. Diode degeneration at vdd/2 has
       its tail node under 4 Ut at all five corners (0.2 mV at ss_cold),
       and the single diffusor with its gate on vdd falls to 21.2 to
       30.4 mV, under half of its own band at every corner. With the gate
       25 and 50 mV over the common mode its band falls to 37.3 and
       29.5 mV at ss_cold, within 6 % of the tool; 25 and 50 mV under it,
       its Gm0 falls to 61.2 and 32.2 nS at ss_cold, from 104.7 nS with
       the gate on the common mode in the scheme study of commit 4d140f6,
       while its band widens, and the tool reads 33 to 61 % low there. The check of
       commit c57b8c2, before the pick was verified, had failed 55 and
       60 mV with ``--vcm 0.9``, where the single diffusor reached only
       53.10 mV at ss_cold.
   * - DR21
     - The trim search could silently run at the corner's own temperature:
       in ngspice 45 a ``reset`` reloads the deck with the corner's
       ``.temp`` line, so every corner would be trimmed at its own
       temperature and land within the code error by construction.
     - high
     - The trim bench reads the corner's supply, common mode and
       temperature off the circuit first, then sets ``option temp=27``,
       1.8 V and 0.9 V by ``alter`` and changes the code by ``alter`` on the
       pins' sources, never by a reset. It runs an op (for the log) and an
       ac at each of the 32 codes, keeps the cutoff nearest 1 kHz (the lower
       code on a tie), and then holds that code at the corner's own values
       and prints ``trim_code`` and ``fc_hz``. A search that finds no cutoff
       prints neither.
     - Tests ``filterbench-trim-temperature-1`` (at ss_cold the first op
       at -20 C, then 64 analyses at 27 C, 1.8 V and 0.9 V, then two at
       -20 C, 1.62 V and 0.81 V), ``filterbench-trim-search-1`` (the ac bench
       at every code at ss, 27 C, 1.8 V gives the same nearest code, 14, and
       the same held cutoff, 945.954 Hz), ``-ends-1``, ``-tie-1`` and
       ``-fail-1`` and ``-2`` on stand-ins of known cutoff.
   * - DR22
     - ``make release`` could never run. The untrimmed cutoff is out of
       reach by analysis, so its own rows stand for good, and the locked
       cutoff row has no ``out_of_reach`` list that a release could read.
     - high
     - The mark is the specification's. ``make release`` (``amiflatgm
       release``) accepts a stretch row ``amiflatgm:filter:ROW:CORNER`` or
       a crossing row ``amiflatgm:crossings:BLOCK:CORNER`` only when the
       row ROW of the specification, never one of the project's own
       configuration, carries an ``out_of_reach`` list, every record it
       names is committed, the figure still misses its window, and the
       pending row gives the figure of the last run to two decimals: the
       release's sign-off run for a stretch row, the run under
       ``build/crossings`` for a crossing row. Every other row refuses the
       release.
     - Tests ``review-DR22-1`` to ``review-DR22-12`` in copies of the
       project: a row accepted with its three records, a missing record,
       an ignored record, a figure a hundredth above or below, no list, a
       list in the project's own configuration, a stale row, a figure from
       the schematic, garbled figures, a crossing row accepted and refused
       against its run, a missing run and a corner that is no crossing.
       ``release-spec-1`` on the committed specification, which now marks
       the cutoff row out of reach with the three records of P7: it
       accepts all six committed cutoff rows with the runs' figures and
       refuses each a hundredth off.
   * - DR23
     - Two steps of the plan were each well over three hours of work. The
       filter's trim held its sizing, schematic, layout, bench and
       crossings in one step, and the filter's rows held an op bench, a
       planted fault, ``make release``, LEF views and a merge of the
       document folders.
     - low
     - The work is split into steps that each end in one sign-off or
       simulation run: the filter's binding rows with their op bench,
       fault and one document folder, then ``make release`` with the LEF
       views, the sizing of every scheme, the scheme study, the topology
       check, the trim on the schematic and the trim in the layout.
     - None. This is a finding of planning, so no test or run covers it.
   * - DR24
     - The topology pick missed between the check's targets. The command
       judged each scheme by its closed form at the fitted corner of least
       range: 49.4 mV for symmetric diffusors and 48.2 mV for two pairs,
       where the cells reach 45.5 and 46.4 mV at ss_cold. At a one-sided
       target of 46 to 49 mV the pick was symmetric diffusors, which
       misses on transistors. The check tried targets every 5 mV only, so
       it passed.
     - high
     - ``amiflatgm topology`` and ``amiflatgm size --target`` verify their
       pick on transistors by default: the ratio sweep's dc bench on each
       candidate's schematic at the fifteen corners, in order of area,
       the first whose least band clears the target by 2 % taken. The
       topology check judges the verified pick at every target from 10 to
       100 mV in 0.5 mV steps, with and without ``--vcm 0.9``.
     - Test ``review-DR24-1`` (stand-in cells of 44.9, 46.4 and 70.0 mV:
       46 mV picks three pairs, 44 mV symmetric diffusors). ``make
       topology-check`` on commit f8119bf, whose verified picks passed at
       all 362 targets: symmetric diffusors up to 44 mV, two pairs at 44.5
       and 45 mV (the single diffusor up to 52 mV with ``--vcm 0.9``), three
       pairs from 45.5 (52.5) to 70 mV, and none from 70.5 mV. With both
       sizings, ``make topology-check`` on commit 5b580c4 passed at all 362
       targets again, with band-sized picks from 22 to 92.5 mV.
   * - DR27
     - A derating by scheme cannot make an unmeasured cell's claim safe.
       The model's error depends on the drawn cell: symmetric diffusors at
       2:6 reach 63.0 mV at ss_cold where the model reads 64.2 mV (the
       design review's own runs), so a claim derated by the 2:4 cell's
       ratio of 1.009 is 63.6 mV, above the cell.
     - high
     - The model claim only screens the candidates, and a measured band
       decides every pick. Each measured cell is cached by its netlist
       without comments, the bench and the kit, so no cell runs twice in
       one call or in the topology check. ``--model-only`` marks every
       line it prints as an unverified estimate. Band-sized cells, two
       pairs at 4:1 among them, are candidates of the same verified pick,
       and their measured Gm peak must keep 5 % over Gm0 at every corner
       as well as their model's.
     - Tests ``sizing-band-verify-1`` to ``-3`` (a measured peak just over
       5 % passes a cell over, with and without a target) and
       ``topology-tsv-1`` (at 40 mV two pairs at 4:1 are measured at
       54.2 mV at sf_cold_low and picked). Tests ``review-DR27-1`` (a cell whose claim clears but whose band
       does not is never picked), ``verify-cache-1`` and ``-2`` (a cell
       and a netlist that differs in a comment come from the cache, a
       changed device line runs again), ``verify-pick-3`` (the screen
       just either side of 15 %) and ``sizing-topology_choice-2``
       (``--model-only``). The topology check's table of claims against
       measured bands, in ``doc/topology.md``.
   * - DR28
     - A claim verified at the five corners on the schematic leaves no
       margin for the crossings or extraction. 2:4 reaches 45.5 mV at
       ss_cold on the schematic, but after extraction 44.5 mV at the sf,
       -20 C, 1.62 V crossing, in the design review's own runs. A target
       of 45.5 mV would be met by the claim and missed by the block.
     - high
     - The claim and the verification take the least band over the five
       corners and the ten crossings, each at its own supply, and the band
       must clear the target by 2 %, a guard for extraction and for the
       sign-off bench's 0.5 mV step.
     - Tests ``review-DR28-1`` (a stand-in cell short only at sf_cold_low
       is not picked, and all fifteen decks run at their own process,
       temperature and supply), ``verify-guard-1`` and ``-2`` (the guard
       just either side) and ``verify-claim-1`` (the claim against a hand
       calculation at its corner). The committed cell verifies at 44.9 mV
       at sf_cold_low on the schematic (``verified_band`` of its parameter
       file, from ``make cell`` on the tree of commit f8119bf), against 40.8 mV for its target of 40 mV.
   * - DR29
     - Two new steps of the plan were far over three hours of work. The
       wide-range cell held its views, benches, a new post script, layout,
       sign-off, faults and datasheet in one step, and the bias
       generator's layout step also held the filter fed by it, with a new
       trim array, the filter's sign-off at seven corners and its
       crossings.
     - low
     - The wide-range cell is split into two steps (its views and
       schematic benches, then its layout and sign-off) and the bias
       generator into three (its schematic, its layout and sign-off, then
       the filter fed by it).
     - None. This is a finding of planning, so no test or run covers it.
   * - DR30
     - An input unit of XM2 with its drain moved from out to inn passes
       every row of the extracted cell. The offset bench's follower ties
       inn to out, so the stray unit still sinks its current from the
       output node, and the supply, band and gain hardly move. On the
       open-loop cell the output current then crosses zero at -16.0 mV at
       tt instead of +0.12 mV. Two more reconnections of the same unit's
       drain, to inp and to vdd, put about 16 mV on the follower but
       were caught by no gated row either.
     - high
     - The specification gains the row systematic_offset, the input at
       which the output current crosses zero with the output held at
       vdd/2, within +/-5 mV. The dc bench prints it as ``vos_sys_mv``,
       the crossing nearest zero input, interpolated between the sweep's
       0.5 mV points; a sweep that never crosses prints nothing, so the
       row fails. The reconnection to inn is the planted fault
       ``unit_drain_on_inn``, drawn in the netlist and the layout alike
       (``tests/faults/unit_drain_on_inn.patch``), which LVS matches. On a
       clone of commit f20d349 with the patch applied, ``signoff run
       signoff/symdiff_ota.toml --only drc,lvs,pex,spec`` passed DRC and
       LVS and every other row, with the offset row's mean over its 40
       samples unmoved at -0.0138 mV at tt, and failed systematic_offset
       at all five corners (-16.03 mV at tt, -12.94 to -19.80 mV). The
       clean cell reads -1.10 to +1.19 mV there.
     - The fault ``unit_drain_on_inn`` (``fails =
       "spec:systematic_offset"``) in every CI run. Tests
       ``review-DR30-1`` to ``-3`` run the dc bench on the schematic with
       each reconnection (``tests/cases/review/unit_drain_on_inp.patch``
       and ``unit_drain_on_vdd.patch`` for the other two) and require a
       crossing past -5 mV, and the first also a follower offset under
       2 mV. Tests ``bench-dc-vos-1`` to ``-6`` hold the figure against
       stand-ins of known crossing (both signs, between two points, the
       nearer of two crossings on either side, just inside and just past
       the sweep's end), and ``bench-dc-vos-real-1`` holds it on the real
       cell against a second run 0.05 mV either side of it.
   * - DR31
     - Most single reconnections in the filter pass its rows. A random draw
       of 24 on the extracted filter was caught five times by the binding
       rows. Seventeen survivors keep the filter inside its specification,
       because the trim takes out their shift of the cutoff, and gain,
       peaking and current hold. Two put DC offset on vout, which no row
       measured: an input unit of x1 with its gate moved from vin to the
       cell's other source node (-11.4 mV at tt), and a diffusor unit of
       x2 with a terminal moved from a source node to n1, the cell's input
       (-12.6 mV), against -0.12 mV clean, in the design review's own runs
       at tt.
     - high
     - The specification gains the row output_offset, vout less vin at DC
       with vin at vdd/2, within +/-5 mV, which the op bench prints as
       ``vos_mv``. The first survivor is the planted fault
       ``input_gate_on_source`` (``tests/faults/input_gate_on_source.patch``):
       x1 takes a copy of the cell whose unit XM9 of XM1 is gated from s2,
       drawn into a GDS of its own for x1 alone, so LVS matches (90
       devices) and x2 keeps the clean cell. On clones of commit 5ff28f3,
       ``signoff run signoff/gmc_lowpass.toml --only drc,lvs,pex,spec``
       gave the clean filter -1.147 to +1.027 mV at the seven corners
       (-0.121 mV at tt), and with the patch -9.58 to -13.57 mV
       (-11.37 mV at tt), where every other binding row still passed.
     - The fault ``input_gate_on_source`` (``fails =
       "spec:output_offset"``) in every CI run; ``signoff run
       signoff/gmc_lowpass.toml --only faults`` on a clone of commit
       5ff28f3 caught it at all seven corners. Tests
       ``filterbench-op-offset-1`` to ``-4`` (stand-ins that hold vout 3 mV
       above and below vin, a missing filter, the clean filter at tt on
       the schematic), ``review-DR31-1`` (the fault's netlists on the
       schematic at tt, -11.37 mV) and ``review-DR31-2`` (the second
       survivor, one unit of x2's diffusor XM3 with its s2 terminal on n1,
       ``tests/cases/filterbench/diffusor_on_input.patch``, -12.65 mV on
       the schematic at tt), with those figures in the CI run of commit
       e731f2f.
   * - P1
     - A follower whose loop is positive (inputs swapped) still has a DC
       operating point, because an equilibrium is found whether it is
       stable or not. The offset bench would print a plausible offset for
       a cell that latches on silicon.
     - high
     - The offset bench runs a transfer-function analysis first and prints
       ``vos_mv`` only when the follower's output resistance is positive,
       which holds only for a negative loop.
     - Bench tests ``bench-offset-loop-1`` to ``bench-offset-loop-3``
       (swapped stand-ins with loop gains of 1e9, 0.99 and 1.01).
   * - P2
     - The magnitude of the open-loop gain cannot tell an inverting cell
       from a sound one.
     - medium
     - The gain bench prints ``av_db`` only when the gain from inp to out
       has a positive real part at 1 Hz.
     - Bench test ``bench-gain-sign-1``.
   * - P3
     - The pfet_01v8 model does not follow one exponential in weak
       inversion. In the sweep that ``bin/amiflatgm fit --device pfet_01v8
       --process tt --temp 27`` wrote on commit af718cf, the local slope
       Ut d ln(ID)/dVG by central differences over two 5 mV steps peaks at
       0.75 near 1 pA and falls to 0.44 between 3 and 15 nA, so a single
       kappa cannot describe the mirror load.
     - low
     - None in the fit, which reports a worst residual of 45 to 68 % for
       every pfet corner. The predicted Gm of the cell uses the nfet kappa
       only, whose residual is 15 to 18 %.
     - The fit of commit af718cf in its CI run (``make fits``), whose table
       equals the committed ``benches/fit/fits.tsv``.
   * - P4
     - A ``meas`` of the output-conductance bench that finds no crossing
       leaves ngspice's exit status at 0. The bench then writes rows at
       the wrong operating point, and the table took them. The case
       ``tests/cases/early/unmeasured.txt`` holds such an output, with
       24 uA in place of 5 nA.
     - high
     - ``amiflatgm early`` refuses a run whose log holds an error or a
       failed measurement, and the output reader refuses a device and
       length given twice or lengths that differ between the devices.
     - Tests ``early-run-5``, ``early-output-11`` and ``early-output-12``.
   * - P5
     - The offset estimate takes gm/I of every device as kappa/Ut. The
       tails and the load carry their current near moderate inversion, and
       the pfet's fitted kappa (0.58 at tt and 27 C) lies above its local
       slope at 10 nA (0.44, finding P3), so the estimate reads high.
     - low
     - None. The offset rule holds the estimate to half the
       specification's limit, which leaves room for the error. The
       extracted cell's sigma was 2.105, 2.106, 2.183, 2.096 and 2.168 mV
       at tt, ss_cold, ss_hot, ff_cold and ff_hot, against the tool's
       estimate (``::amiflatgm::size::offset`` with the committed fits,
       commit ad0919e) of 2.245, 2.078, 2.397, 2.077 and 2.404 mV. So the
       estimate reads high when hot, but 0.9 to 1.3 % low when cold, which
       lies well inside the spread of a 40-sample sigma (about 11 %). The
       1:2 cell of W = 1.5 um units read high at every corner (1.93 to
       2.00 mV against 2.19 to 2.50 mV, commit 7ad4c6b).
     - Test ``sizing-symdiff_ota-19`` holds each device's weight against a
       gate-shift simulation (inputs 1.00 against 1.00, tails 0.50 against
       0.39, mirror 1.31 against 0.97).
   * - P6
     - The cell drawn 1:2 had one unit a diffusor, so XM3 sat in the upper
       row and XM4 in the lower, one above the other. The layout check put
       their centroids 6.71 um apart on the GDS of commit 7117056, and a
       vertical gradient reaches the diffusor pair in full.
     - medium
     - The tool draws the ratio with an even p as well as an even q, so the
       cell is now 2:4 with W = 1 um units, and each row holds one unit of
       each diffusor in crossed order. The range and the flat ratio are
       unchanged.
     - Tests ``layout-centroid-1`` to ``layout-centroid-5`` and
       ``sizing-rounding_error-5``, and ``make check-layout`` in every CI
       run.
   * - P7
     - The filter's untrimmed cutoff, at the trim's nominal code 15,
       misses its stretch window of 900 to 1100 Hz after extraction at
       three corners and three crossings: 887.14 Hz at ss_cold, 794.05 Hz at
       ss_cold_caphigh and 1112.21 Hz at ff_hot_caplow (``signoff run
       signoff/gmc_lowpass.toml`` on a fresh clone of commit f27377b, with
       the trim array's units placed for matching), and
       881.91 Hz at fs, -20 C and 1.62 V, 867.59 Hz at ff, 85 C and 1.62 V
       with the capacitors high, and 885.02 Hz at ff, 85 C and 1.98 V with
       the capacitors high (``make crossings`` on commit 3a1fef8). Every
       other corner and crossing, and every thd figure, is met.
     - low
     - Mended by the trim, not by the untrimmed row, which is out of reach.
       The analysis: the cutoff goes as Gm over C. The kit's MiM corners
       alone move a unit from 1.48513 to 1.88514 pF, a ratio of 1.269,
       against the window's 1.100 / 0.900 = 1.222, and the specification
       pairs the high capacitors with slow, cold transistors and the low
       ones with fast, hot transistors, which move Gm the same way. So no
       capacitor size meets both capacitor corners, whatever Gm does. Over
       all 21 corners and crossings the untrimmed cutoff spans 794.05 to
       1112.21 Hz, a ratio of 1.401. The extracted cutoff also lies 4.1 to
       5.1 % under the schematic's, because Magic counts the m4 over each
       top plate as overlap to the m3 bottom plate (the kit's Magic tech
       file orders the MiM plane after metal4, on purpose, by its comment),
       and how much of that coupling the plate removes in silicon was not
       established. Three attempts, each a run after extraction at the
       seven corners, are recorded in the tree, one record each under
       ``doc/attempts``. Attempt 1, the tool's
       present sizing (the record "Untrimmed cutoff, attempt 1: the tool's present
       sizing", the CI run of commit 7880e92): 794.05 to 1112.19 Hz, missed by 106.0 Hz at
       ss_cold_caphigh. Attempt 2, the units shrunk from 28.83 to 28.00 um
       so that the extracted tt lands on 1 kHz
       (the record "Untrimmed cutoff, attempt 2: capacitors
       re-centred for the extracted cutoff", ``signoff run --only
       drc,lvs,pex,spec`` on a patched clone of commit 7880e92): 841.46 to
       1179.01 Hz, missed by 58.5 Hz at ss_cold_caphigh and 79.0 Hz at
       ff_hot_caplow. Attempt 3, those units and a bias that goes as T to
       the power 0.81 instead of 1, which takes out the cutoff's slope over
       temperature (the record "Untrimmed cutoff, attempt 3: a flatter bias over
       temperature, with the capacitors re-centred", the same kind of
       run): 868.33 to 1141.08 Hz, a ratio of 1.314, missed by 31.7 Hz at
       ss_cold_caphigh and 41.1 Hz at ff_hot_caplow. All three miss. The
       committed design keeps attempt 1's capacitors, which the tool sizes,
       and the trim, found at 27 C and 1.8 V and held, brings the cutoff to
       945.97 to 1043.7 Hz at every corner and crossing (the same crossings
       run). Attempt 3 trims to 977.99 to 1010.11 Hz, so a bias generator
       with a slope of 0.81 would halve the trimmed spread; that is for the
       later design that provides the bias.
     - Pending as ``amiflatgm:filter:cutoff:ss_cold``, ``:ss_cold_caphigh``
       and ``:ff_hot_caplow`` (checked by ``amiflatgm stretch`` in CI) and as
       ``amiflatgm:crossings:gmc_lowpass:fs_cold_low``,
       ``:ff_hot_low_caphigh`` and ``:ff_hot_high_caphigh``, each with a
       row limited to its corner in ``signoff/crossings/gmc_lowpass.toml``
       and checked by ``crossings-report-5`` and ``review-DR10-1``. With the
       three records committed, the specification now marks the locked
       row ``out_of_reach`` (design review DR22), so these rows stand at a
       release with their figures (``release-spec-1``).
   * - P8
     - The filter's specification had stretch rows only, so signoff could
       sign nothing off (its spec check stayed open under a ``tool:`` row)
       and no row held Q or the current. With C1 and C2 swapped the filter
       has Q = 1.41 and 3.57 dB of peaking at an unchanged f0, and with both
       tails of one cell open the block draws only the other cell's
       current, about half, yet both would have met every row that gated
       anything.
     - high
     - The specification now has four binding rows after extraction at
       all seven corners: passband_gain and peaking from the ac bench, and
       supply_current and bias_delivered from the op bench
       ``benches/gmc_lowpass/op.sch``, which measures the current into the
       block's vdd pin with vin at vdd/2 and the PTAT shared bias ahead of
       the probe. The planted fault ``capacitor_swap``
       (``tests/faults/capacitor_swap.patch``) swaps the two banks in the
       netlist. The layout script puts the output's bank in the middle
       columns whichever bank is larger, so it draws the swapped netlist as
       swapped.
     - The filter's sign-off in the CI run of a fresh clone of commit
       bbe6033 (SIGNOFF PASS): passband gain -0.0503 to -0.0489 dB, peaking
       at most 1.2e-05 dB and supply current 32.59 to 48.11 nA at the seven
       corners, and the fault caught by spec:peaking at 3.562 to 3.579 dB.
       Tests ``filterbench-ac-swap-1`` to ``-3`` (3.572 dB on the
       schematic at tt against the hand 3.590 dB of Q = sqrt(2), in the
       CI run of commit 92ff14d) and
       ``filterbench-op-*``. Over the 14 crossings (``make crossings`` on
       commit cbab850) the worst figures were -0.0541 dB, 5.9e-05 dB,
       48.19 nA and 32.50 nA.
   * - P9
     - The sizing's tail-node estimate, kappa VG - Ut ln(I / (I0 S)) from
       the fit with the source coefficient taken as 1, reads 342.3 mV at
       tt, 27 C where the operating-point bench measures the source at
       389.3 mV. It is 47 mV on the safe side for the cell's headroom, but
       it would raise diode degeneration's common mode too far. Worked by
       hand at ss, -20 C with the fit, its tail needs about 1.41 V at the
       inputs, against the 1.28 V of the operating point, and there the
       input devices leave saturation.
     - medium
     - The scheme cells take their tail nodes from the operating point:
       the source moves kappa / sigma with the gate and Ut / sigma for each
       e-fold of current about the measured source, with kappa and sigma
       of ``benches/fit/point.tsv``. The cell's own estimate stays, because
       its views must not change in the step of the scheme cells, and its
       test stands as a miss.
     - Tests ``cells-bias-*``, which run each scheme cell's bias bench at
       tt in ngspice. In the CI run of a fresh clone of commit b902b5c
       every tail node lay within 4 mV of the operating
       point's estimate, and every VDS on the output within 4 mV and on d1
       within 32 mV (the load's drop from the pfet fit reads low). Test
       ``size-tail_node-1`` holds the cell's estimate to 10 mV of the
       measured source and fails, listed as
       ``amiflatgm:miss:size-tail_node-1``.
   * - P10
     - The paper's figures do not all carry over to the kit's
       transistors. Drawn by the tool and run on their schematics at the
       five corners, three pairs hold their closed form best (band within
       1.8 %, efficiency 37.4 % at ff, -20 C against the paper's 36.4 %).
       The single diffusor, the paper's widest scheme, reaches a band of
       only 53.1 to 74.2 mV against a closed form of 98.9 to 139.4 mV, and
       its Gm rises about 1 % above Gm0 near +/-15 mV at tt, so its LR at
       MMGR 0.99 is 14.0 to 39.2 mV against the paper's 116.8 mV. LR at
       0.99 is a 1 % window, so it reads any residual curvature and the
       offset of the peak: for symmetric diffusors at ss, -20 C it is
       32.4 mV against 51.9 mV of the closed form, while the 10 % band
       stays within 3.5 % of the tool. Diode degeneration at its raised
       common mode of 1.28 V loses half its Gm0 at ss, -20 C (62.7 nS
       against the tool's 118.3 nS), where it had said its input devices leave
       saturation, and its offset sigma at tt is 5.09 mV.
     - medium
     - The flatness solve keeps the paper's closed form, and the
       specification's rows stay on the 10 % band, which holds. The tool
       misses 5 % for every scheme in at least one figure, and the six
       misses stand as ``amiflatgm:miss:scheme_model_NAME`` with their
       worst errors. The single diffusor needs a correction of its own
       before the topology check can trust its range, and the topology
       check must hold diode degeneration's refusal at 1.62 V to these
       figures.
     - ``make schemes`` on commit f59fbc3 (the Scheme study report, its
       table and plot). Tests ``study-*`` (readings against closed forms:
       LR and efficiency of a tanh curve, three pairs, the plain pair's
       Gm0 by hand) and ``scheme_model_*``, which hold the committed table
       to 5 % and fail as listed.
   * - P11
     - The cell's prediction ignored the supply, and read Gm0 and range
       high on 1.62 V. Probed one voltage at a time on the schematic at
       ss, -20 C: raising the supply alone from 1.62 to 1.98 V (common
       mode and output held at 0.81 V) leaves the tails' current as it was
       (+0.01 %) but moves Gm0 by -0.62 % and the band by +4.62 %. Raising
       the common mode from 0.81 to 0.99 V then raises the tails' current
       by 1.72 %, Gm0 by 3.40 % and the band by -2.10 %, and raising the
       output from 0.81 to 0.99 V moves Gm0 by -0.48 % and the band by
       +1.72 % at the same current. Over the scheme study the tails at ss,
       -20 C and 1.62 V run 2.7 to 3.6 % under Ib in every scheme but diode
       degeneration (8.6 %). The drain probe then lifted the drain of the
       input device on d1 alone by 0.36 V at 1.62 V, through a source in
       series in a copy of the cell: the band's sides went from 45.5
       (negative) and 49.2 mV (positive) to 49.1 and 47.6 mV, the same
       figures as the whole supply step gives, so the supply acts through
       that drain and not through the mirror. Lifting the output by 0.18 V
       moved them the other way, to 44.7 and 50.9 mV. The drains shift the
       curve, by about 7 mV a volt of drain difference, rather than bend
       it.
     - medium
     - Mended in the tool's supply-aware model, which the ratio sweep, the
       crossings and the scheme study now take. The operating-point bench
       runs at 1.62, 1.8 and 1.98 V with the gate at vdd/2, and also gives
       the tail's current with its drain at the source (0.967 of its share
       at ss, -20 C, 1.62 V) and the device's current with its drain on the
       load's diode over that at vdd/2. A drain that scales a device's
       current is a gate shift of Ut/kappa times its log, and at zero input
       that shift is exactly the input offset in every scheme, so the
       curve's centre lies there (+1.17 mV at ss, -20 C, 1.62 V, where the
       cell's output current crosses zero at +1.26 mV). Gm0 takes the tail
       ratio and the band is read on the worse side of the centred curve.
       Still open: the band's own centre at that corner is +1.85 mV, so
       about 0.6 mV of the sides' difference is a tilt that the centre
       does not carry, which LR at MMGR 0.99, a 1 % window, reads most.
       The sizing keeps the corrected model at 1.8 V, so that the
       committed cell and its parameter file stay as they are.
     - ``tclsh benches/probes/supply.tcl`` on commit 3768506 and
       ``tclsh benches/probes/drain.tcl`` on commit a77ba6e. Tests
       ``point-kit-4`` (the centre, the tail ratio and d1 against the cell
       at ss, -20 C, 1.62 V), ``point-row-2``, ``band-centre-1`` to ``-4``,
       ``ratio_sweep-supply-1``, ``crossings-predict-1`` and ``-2`` and
       ``study-tail-2``. ``make ratio-sweep`` on commit a77ba6e: over all
       40 lines the worst range error went from +4.5 % (corrected) to
       -3.7 % (supply-aware) and the worst Gm0 error from +6.7 % to
       +2.6 %. ``make schemes`` on commit 4d140f6: for symmetric diffusors
       Gm0 from +5.1 to +1.2 %, the band from +3.5 to -2.3 % and LR at 0.99
       from +31.1 to +22.2 %, which stays listed as
       ``amiflatgm:miss:scheme_model_symmetric_diffusors``. ``make
       crossings`` on commit 9f5fa8f: over the cell's corners and
       crossings the worst Gm0 error went from +5.47 % (fs, -20 C, 1.62 V)
       to +1.60 % (ss, -20 C, 1.98 V) and the worst range error from
       +5.08 % (sf, -20 C, 1.62 V) to -2.10 % (ff, 85 C, 1.98 V).
   * - P12
     - The filter's datasheet called the trim code monotonic, gave the THD
       bound without its 200 Hz and left vout's load unstated.
     - low
     - Both documents now state them.
     - No run here. The bit weights show the order.
   * - unit_source_on_vss
     - One unit of the inn input device XM2 with its source on vss instead
       of s2. That unit runs in strong inversion with its gate at vdd/2 and
       sinks current from ``out``, which the op and dc benches hold at
       vdd/2, so a random draw of reconnected pins found it passing
       supply_current, bias_delivered and linear_range at all five
       corners.
     - high
     - None to the cell. The gain bench leaves the output unloaded, so the
       stray unit loads it, and the gmtool bench sees its transconductance.
       On the extracted cell of the case (``tests/cases/review/unit_source_on_vss.patch``
       on a scratch clone of commit b5b0c0a with the row ``offset_mean``
       added, ``signoff run``) dc_gain gave
       -2.77, 2.73, 1.52, -3.32 and -4.24 dB and gm_vs_tool +5102, +3021,
       +3977, +6637 and +6957 % at tt, ss_cold, ss_hot, ff_cold and
       ff_hot, so both rows fail. LVS matched 9 devices. supply_current
       (21.05 to 22.45 nA), linear_range (40.5 to 100 mV) and offset_sigma
       (2.98 to 3.01 mV) still passed, while the mean offset over the 40
       samples was -238 to -547 mV, so the offset row, which bounds only
       the spread, cannot see it. The mean is now the stretch row
       ``offset_mean``.
     - The fault ``unit_source_on_vss`` (``fails = "spec:dc_gain"``) in
       every CI run.
