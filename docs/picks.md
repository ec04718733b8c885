# Worst, least and greatest picks and their tests

immuneclock library specification, section 7: "Every worst-corner pick is tested
on unequal inputs in both orders". The project's rule: each worst, least or
greatest value that is judged, reported or written to Liberty has a test on
unequal inputs, in both orders, that fails when min and max change places.

This is the audit of `immuneclock/` (every `min(`, `max(`, `sorted(`, `argmax`,
`vecmax`, ngspice `meas MAX/MIN` and every loop that keeps a worst value). The
picks over corners are the sizing model's (rows 48-52: the least gain and the
greatest swing deviation over the corners); every gate, Liberty file and table
figure is per corner, and the unmet list compares each corner with the
reference corner without picking among them. The other picks are over states,
stages, edges, cycles, rows, tables, pins, devices, rings, orientations, kit
cells, the two sides of a noise margin and the terms of the model.

Where it goes: **judged** (a gate or check passes or fails on it), **reported**
(a verdict's line or figures, docs/report.md, the measured table, the unmet
list), **written** (Liberty, LEF/layout). Tests are in `tests/`; "bug" names the
deliberate bug under `tests/patches/` that swaps the pick and the test that
applies it to a copy of the code (tests/patching.py) and must see the pick's
tests fail. Every test named here was run and passed. Status: **had** (a
both-order test existed), **new** (the both-order test was added with this
audit).

| # | module:function | what is picked | goes to | tests (both orders) | status |
|---|---|---|---|---|---|
| 1 | characterize:static_current | greater of the X1's VDD current in its two settled states | written: cell_leakage_power | test_views.py::test_static_current_is_greater, ::test_writer_static_power_is_the_greater_state; bug characterize_static_current_min.patch, ::test_patched_static_current_min_caught | had |
| 2 | characterize:input_load | each input's greater of rise and fall capacitance (their mean is one X1 input) | written: index_2 loads | test_views.py::test_input_load_takes_each_pins_greater_both_orders; bug liberty_pin_capacitance_min.patch, ::test_patched_pick_caught_in_both_orders | new |
| 3 | liberty:pin_capacitance | greater of a pin's rise and fall capacitance | written: capacitance of inp, inn, vbn | test_views.py::test_pin_capacitance_is_greater, ::test_writer_pin_capacitance_is_greater; bug liberty_pin_capacitance_min.patch, ::test_patched_pin_capacitance_min_caught | had |
| 4 | liberty:max_transition | least of the two edges' last input-transition index | written: max_transition of inp, inn; default_max_transition | test_views.py::test_max_transition_is_least, ::test_writer_limits_are_the_least_both_orders; bug liberty_max_transition_greatest.patch, ::test_patched_max_transition_greatest_caught, ::test_patched_pick_caught_in_both_orders | had (writer test new) |
| 5 | liberty:load_limit | least load at which a table row passes max_transition | written: max_capacitance (through 6) | test_views.py::test_load_limit_is_the_least_crossing_load, ::test_load_limit_and_rows_within | new (the second order) |
| 6 | liberty:max_capacitance | least load limit over both transition tables of an output and every row read | written: max_capacitance of outp, outn | test_views.py::test_max_capacitance_is_least, ::test_max_capacitance_least_over_rows, ::test_writer_limits_are_the_least_both_orders; bug liberty_max_capacitance_greatest.patch, ::test_patched_max_capacitance_greatest_caught, ::test_patched_pick_caught_in_both_orders | had (writer test new) |
| 7 | liberty:limit_problems | least of the inputs' max_transition; least last index over the tables | judged: the Liberty files' own limits (tests of the committed files) | test_views.py::test_limit_problems_least_input_both_orders, ::test_writer_limits_are_the_least_both_orders; bug liberty_limit_problems_greatest.patch, ::test_patched_pick_caught_in_both_orders | new |
| 8 | liberty:sta_probe | greatest low end and least high end of the tables' index ranges | judged: the point where OpenSTA's arrivals are compared (sta) | test_sta.py::test_probe_is_inside_every_table_both_orders | had |
| 9 | liberty:sta_arrivals | greatest difference, OpenSTA against the table, over arc edges | judged and reported: sta | test_sta.py::test_arrival_worst_is_the_greatest; bug liberty_sta_arrival_least.patch, ::test_comparison_disabled_is_caught[arrival_least] | had |
| 10 | views_check:figure_tolerance | larger of liberty_rel and liberty_abs_ps | judged: liberty | test_views.py::test_figure_tolerance_is_larger; bug views_check_tolerance_min.patch, ::test_patched_figure_tolerance_min_caught | had |
| 11 | views_check:compare_figures | greatest difference/limit over the file's figures | reported: liberty verdict (worst_ratio) | test_views.py::test_compare_figures_worst_both_orders; bug views_check_compare_worst_least.patch, ::test_patched_pick_caught_in_both_orders | new |
| 12 | views_check:_transitions | lesser and greater settled value around an edge (the 20-80 % levels) | judged: bench_tim, arc | test_views.py::test_transitions_levels_both_orders; bug views_check_transitions_levels_swapped.patch, ::test_patched_pick_caught_in_both_orders | new |
| 13 | views_check:row_tolerance | larger of chain_transition_rel (or arc_rel) of the bench value and arc_abs_ps | judged: bench_tim, arc | test_views.py::test_judge_limits (rel and abs cases each side) | had |
| 14 | views_check:judge | greatest difference/tolerance over table rows | judged and reported: bench_tim, arc | test_views.py::test_judge_reports_the_greatest_ratio | had |
| 15 | views_check:bench_capacitance | greatest difference, Liberty against the AC bench, over pins and entries | judged: bench_cap | test_views.py::test_bench_capacitance_judges_the_worst_both_orders; bug views_check_bench_capacitance_least.patch, ::test_patched_pick_caught_in_both_orders | new |
| 16 | views_check:bench_leakage | greatest difference over the bench's static currents | judged: bench_leak | test_bias_views.py::test_bench_leakage_judges_the_worst_current | had |
| 17 | vcompare:tolerance | larger of arc_rel and arc_abs_ps | judged: vcompare | test_vcompare.py::test_tolerance_is_larger; bug vcompare_tolerance_min.patch, ::test_patched_tolerance_min_caught | had |
| 18 | vcompare:judge | greatest model error/tolerance over stages, edges, outp and outn | judged and reported: vcompare | test_vcompare.py::test_judge_worst_edge_both_orders; bug vcompare_judge_worst_least.patch, ::test_patched_judge_worst_least_caught | new |
| 19 | simulate:least_greatest | (key, least) and (key, greatest) of a dict | used by 20, 21, 28 | test_simulate.py::test_least_greatest_pick; bug simulate_least_greatest_swapped.patch, ::test_patched_least_greatest_caught | had |
| 20 | simulate:judge_swing | least and greatest swing over stages and states; each stage's least and greatest | judged: swing; reported: report.md, unmet list (section 11 swing) | test_simulate.py::test_least_greatest_swing_verdict, ::test_least_greatest_in_report; bug as 19 | had |
| 21 | simulate:judge_itail | least and greatest tail current (stages, states) and reference current (states) | judged: itail | test_simulate.py::test_itail_least_greatest_both_orders (the reference current goes through the same line); bug as 19 | had |
| 22 | simulate:judge_delay | least and greatest delay over stages and edges | reported: the delay verdict's line | test_simulate.py::test_delay_detail_least_and_greatest_both_orders; bug simulate_delay_detail_swapped.patch, ::test_patched_delay_detail_caught | new |
| 23 | report:pairs | least and greatest of the independent bench's swing per stage | judged: xcheck | test_report.py::test_independent_swing_least_greatest_both_orders; bug report_swing_least_greatest_swapped.patch, ::test_patched_independent_swing_caught | new |
| 24 | report:worst | row of the greatest relative difference | reported: xcheck line, report.md cross-check table | test_report.py::test_worst_difference_both_orders, ::test_worst_row_in_the_report_both_orders; bug report_worst_least.patch, ::test_patched_worst_least_caught | had (row test and bug new) |
| 25 | unmet:worst_deviation (fig_swing) | greatest \|deviation\| of a stage's swing from the reference corner | judged: unmet list, section 11 swing | test_unmet.py::test_worst_deviation_both_orders, ::test_swing_worst_over_stages_judged | had |
| 26 | table:settle_cycles | greater of SETTLE_MIN_CYCLES and SETTLE_NS of cycles | the toggle runs behind the reported toggle rate | test_table.py::test_settle_cycles (each side binding) | had |
| 27 | table:_extreme_meas, _extremes | greatest and least output per stage and cycle (ngspice meas max/min) | judged: held swing, so the toggle rate | test_table.py::test_extreme_meas_picks_both_orders_in_ngspice; bug table_extreme_meas_max_min_swapped.patch, ::test_patched_pick_caught_in_both_orders | new |
| 28 | table:judge_held | least margin over stages, cycles and levels | judged: toggle search, supply runs; reported: margins | test_table.py::test_held_least_margin_both_orders; bug table_least_margin_swapped.patch, ::test_patched_least_margin_caught | had |
| 29 | table:search | greatest grid or bisection point that holds (the bracket's held end) | reported: greatest toggle rate, crossover | test_table.py::test_search_bisection_without_margins, ::test_search_cliff, ::test_search_non_monotonic_takes_the_first_bracket | had |
| 30 | table:supply_meas | peak (MAX), least (MIN) supply current, peak \|di/dt\| (vecmax) | reported: measured table, section 11 di/dt ratio | test_table.py::test_supply_meas_picks_both_orders_in_ngspice; bug table_supply_meas_peak_min.patch, ::test_patched_pick_caught_in_both_orders | had |
| 31 | table:crossover_pick | lowest clock where buf_4 draws at least X1 | reported: power crossover, section 11 | test_table.py::test_crossover_pick_lowest_both_orders, ::test_crossover_pick_stops_where_buf4_stops_holding_both_orders; bug table_crossover_pick_greatest.patch, ::test_patched_pick_caught_in_both_orders | had |
| 32 | table:window_didt | greatest 5 ps difference of the check's supply current | judged: table (di/dt check) | test_table.py::test_window_didt_greatest_both_orders | had |
| 33 | table:wave_delays | each stage's first (least) crossing after the previous stage's | judged: table (delay check) | test_table.py::test_wave_delays_first_crossing_both_orders; bug table_wave_delays_last.patch, ::test_patched_pick_caught_in_both_orders | new |
| 34 | table:wave_figures (supply) | greatest and least supply sample | judged: table (peak, least checks) | test_table.py::test_wave_figures_pick_greatest_and_least_both_orders; bug table_wave_figures_peak_min.patch, ::test_patched_pick_caught_in_both_orders | had |
| 35 | table:wave_figures (extremes) | greatest and least output per stage and cycle | judged: the check bench's held swing | test_table.py::test_wave_figures_extremes_both_orders; bug table_wave_figures_extremes_swapped.patch, ::test_patched_pick_caught_in_both_orders | new |
| 36 | table:check_run | least held margin over stages, cycles and levels | judged: toggle and supply checks | test_table.py::test_check_run_least_margin_both_orders; bug table_check_run_margin_greatest.patch, ::test_patched_pick_caught_in_both_orders | new |
| 37 | table:_check_settle | greater of 2 cycles and CHECK_SETTLE_NS of cycles | the check bench's toggle runs | test_table.py::test_check_settle_greater_of_count_and_time | new |
| 38 | table:compare_delays | stage and edge of the greatest deviation | reported: the delay check's worst | test_table.py::test_compare_delays_worst_both_orders; bug table_compare_delays_worst_least.patch, ::test_patched_pick_caught_in_both_orders | new |
| 39 | hardening:least, greatest | least and greatest (value, where) | used by 40-43 | test_hardening.py::test_least_greatest_both_orders; bug hardening_least_greatest_swapped.patch, ::test_patched_least_greatest_caught | had |
| 40 | hardening:closest_edges, min_distance | least distance over edge pairs of two drains | judged: hardening (complementary-drain spacing) | test_hardening.py::test_spacing_is_least_both_orders, ::test_min_distance_both_orders; bug as 39 | had |
| 41 | hardening:least_width, measure | least width over a ring's edge pairs, then over rings | judged: hardening (ring width) | test_hardening.py::test_ring_width_is_least_both_orders; bug as 39 | had |
| 42 | hardening:farthest_point (points) | greatest over a device's points (argmax) | judged: hardening (tie distance) | test_hardening.py::test_farthest_point_greatest_over_points_both_orders, ::test_farthest_point_exact_on_rectangles, ::test_farthest_point_l_shape; no bug patch (with the least point kept the branch and bound never prunes: it doubles its boxes each level and fails to converge) | new |
| 43 | hardening:farthest_point (contacts) | each point's least distance over the contacted tie's edges | judged: hardening (tie distance) | test_hardening.py::test_farthest_point_nearest_contact_both_orders; bug hardening_farthest_point_farthest_contact.patch, ::test_patched_farthest_point_nearest_caught | new |
| 44 | hardening:measure (tie distance) | greatest tie distance over devices | judged: hardening | test_hardening.py::test_tie_distance_is_greatest_both_orders, ::test_tie_distance_to_contacts_is_greatest_both_orders; bug as 39 | had |
| 45 | (retired) layout:widest_pmos_finger | greatest PMOS finger width | none now: the three-row template's PMOS row is its floor plan's (templates/common.tcl.j2, `fp.prow0`..`fp.prow1`), each template checks its PMOS fingers against it; the function, its test and its deliberate bug were removed with it | — | retired |
| 46 | kitxor:compare | least XOR area over orientations and alignments | reported: kitxor figures (an equal one is judged first) | test_kitxor.py::test_compare_least_xor_both_orders; bug kitxor_compare_greatest.patch, ::test_patched_least_xor_caught | new |
| 47 | kitxor:check | kit cell of the least XOR area per library cell | reported: kitxor line and figures | test_kitxor.py::test_check_reports_the_nearest_kit_cell_both_orders; bug kitxor_nearest_greatest.patch, ::test_patched_nearest_kit_cell_caught | new |

| 48 | sizing:least_over | least model or swept gain over the corners | judged: a candidate's gain against sizing.min_gain (sizing.gain_judged, pick_fastest, ranked, the DC-sweep confirmation) | test_sizing.py::test_least_over_corners_both_orders, ::test_pick_fastest_drops_a_candidate_whose_least_gain_is_short, ::test_ranked_fastest_first_least_gain_judged; bug sizing_least_over_greatest.patch, ::test_patched_least_gain_pick_caught | new (issue 6) |
| 49 | sizing:greatest_over | greatest swing deviation from typ over the corners | judged and reported: the bias replica's choice (pick_steadiest), swing_held, the proposals' text | test_sizing.py::test_greatest_over_corners_both_orders, ::test_pick_steadiest_judges_the_greatest_deviation, ::test_pick_steadiest_held_just_inside_and_past_the_limit | new (issue 6) |
| 50 | sizing:pick_fastest, ranked | greatest model toggle rate among the candidates, smaller pair on a tie | written: spec/proposals.yaml (the chosen sizes) | test_sizing.py::test_pick_fastest_takes_the_greatest_toggle_rate, ::test_pick_fastest_tie_takes_the_smaller_pair, ::test_ranked_fastest_first_least_gain_judged | new (issue 6) |
| 51 | sizing:independent | least stage swing of the independent bench (xbench) | judged: gate proposal | test_sizing.py::test_independent_least_swing_is_the_least_stage | new (issue 6) |
| 52 | unmet:fig_proposal | a proposal's least stage swing (written by sizing.simulate_corner, min over stages and states) against the window and typ | reported: unmet rows s5.proposal_aim | test_unmet.py::test_proposal_aim_swing_deviation_just_inside_and_past, test_sizing.py::test_independent_least_swing_is_the_least_stage | new (issue 6) |
| 53 | noise:least_margin, check_margins | the noise margin: the least of NMH and NML, its side named | judged and reported: gate nm | test_noise.py::test_least_pick_both_orders, ::test_least_pick_of_numbers_both_orders, ::test_check_margins_least_both_orders; bug noise_nm_greatest.patch, ::test_patched_nm_greatest_caught | new (issue 6) |
| 54 | modelcheck:stat, pick | least and greatest of the simulated figures; the model term that moves the delay most (toward the error) | reported: python3 -m immuneclock model, docs/report.md | test_modelcheck.py::test_least_and_greatest_in_both_orders, ::test_pick_delay_term_in_both_orders, ::test_pick_toward_the_error_in_both_orders, ::test_gain_off_term_in_both_orders, ::test_nm_inputs_off_names_the_input_in_both_orders; bug modelcheck_pick_least.patch, ::test_patched_pick_least_caught | new (issue 6) |

Counts: 54 picks; 28 had a both-order test; 26 are newly covered; none is left
uncovered.

## Set aside (not a worst value that is judged, reported or written)

- Orderings that drop nothing: `sorted(` for stable output or set comparison
  (drc's rule counts, most first, every count listed; cost's CPU table; flow's
  verdict order; kitcell, lvs, lefcheck, layout, extract, spec, unmet,
  simulate.report and table.report).
- Run lengths, stimulus and grids: table.supply_run's and check_run's stop time,
  table._pwl's last point, crossover's grid start and its search margin
  (`min(m, -1e-12)`, not kept). They set what is simulated; the figures they
  give are each checked by a second bench.
- Index clamps: the Liberty parser's error context (`max(0, i - 5)`).
- Edge pairing by the first crossing in time (table.edge_meas's `rise=1 td=`,
  xbench.edge_delays, views_check._cross, vcompare's crossings): event pairing
  on time-ordered crossings, tested by their pairing tests
  (test_table.py::test_slow_chain_edges_pair_in_ngspice and the xcheck, bench
  and vcompare gates).
- Geometry helpers inside the hardening measure (`_seg_point_dist`'s clamp,
  `_segs_cross`, `_facing`, least_width's check distance): parts of rows 40-44.
- flow.default_jobs (the count of parallel steps, 1 or 2).
- model.py's junction factor requires V1 the least and V2 the greatest voltage:
  an order check that raises, not a pick.
- oppoint.fit_junction's bound check (a fit at its bounds raises): not a pick.
