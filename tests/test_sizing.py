import math
from dataclasses import replace

import numpy as np
import pytest
import yaml

from ellfoldsize import bandwidth, gmid, kits, model, search, sizing, study

START = sizing.start("sky130")


def figures(count=9, errors=None, span=0.81, supply=55.0, sigma=None, corner="tt"):
    errors = np.zeros(9) if errors is None else np.asarray(errors, float)
    return model.Figures(corner=corner, taps_v=np.array(START.taps_v), count=count, crossings=np.zeros(count),
                         errors_mv=errors, span_v=span, swing_pct=np.full(8, 60.0), supply_ua=supply,
                         tails_ua=np.full(3, 14.5), first_tap_margin_mv=10.0,
                         sigma_mv=None if sigma is None else np.asarray(sigma, float))


# rows
def test_rows_come_from_the_locked_limits():
    table = sizing.rows("sky130")
    assert (table["crossings"].minimum, table["crossings"].maximum) == (9, 9)
    assert table["crossing_error"].maximum == 10
    assert table["input_span"].minimum == 0.8
    assert table["supply_current"].maximum == 60
    assert table["crossing_sigma"].maximum == 4


def test_rows_of_a_limits_file_without_the_sigma_row_fail(tmp_path):
    source = (kits.ROOT / kits.get("sky130").limits).read_text()
    trimmed = source.replace('name = "crossing_sigma_1"', 'name = "crossing_spread_1"')
    target = tmp_path / kits.get("sky130").limits
    target.parent.mkdir(parents=True)
    target.write_text(trimmed)
    with pytest.raises(kits.KitError, match="no row crossing_sigma"):
        sizing.rows("sky130", tmp_path)


def test_rows_of_a_garbled_limits_file_fail(tmp_path):
    target = tmp_path / kits.get("sky130").limits
    target.parent.mkdir(parents=True)
    target.write_text("[[spec]\nname = ")
    with pytest.raises(kits.KitError, match="can't be read"):
        sizing.rows("sky130", tmp_path)


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError):
        sizing.rows("nokit")


# verdict
TABLE = sizing.rows("sky130")


def test_verdict_just_inside_and_just_past_each_row():
    inside = sizing.verdict({"tt": figures(errors=[9.99] + [0] * 8, span=0.8001, supply=59.99, sigma=[3.99] * 9)}, TABLE)
    assert inside.missed == []
    past = sizing.verdict({"tt": figures(errors=[0] * 8 + [-10.01], span=0.7999, supply=60.01, sigma=[4.01] * 9)}, TABLE)
    assert sorted(past.missed) == ["crossing_error", "crossing_sigma", "input_span", "supply_current"]


@pytest.mark.parametrize("count", [8, 10])
def test_verdict_misses_a_wrong_crossing_count(count):
    # without nine crossings there is no span that holds them
    assert sorted(sizing.verdict({"tt": figures(count=count)}, TABLE).missed) == ["crossings", "input_span"]


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_verdict_keeps_the_worst_corner_in_either_order(order):
    results = {"tt": figures(errors=[3.0] + [0] * 8, corner="tt"),
               "ss_hot": figures(errors=[0] * 8 + [-7.0], corner="ss_hot")}
    verdict = sizing.verdict({name: results[name] for name in order}, TABLE)
    assert verdict.shortfalls["crossing_error"] == (pytest.approx(-3.0), "ss_hot")


def test_verdict_counts_a_lost_crossing_as_missing_every_error():
    verdict = sizing.verdict({"tt": figures(count=0, errors=[np.nan] * 9)}, TABLE)
    assert math.isinf(verdict.shortfalls["crossing_error"][0])


def test_margins_tighten_each_row():
    verdict = sizing.verdict({"tt": figures(errors=[9.0] + [0] * 8)}, TABLE, sizing.MARGIN)
    assert verdict.shortfalls["crossing_error"][0] == pytest.approx(9.0 + sizing.MARGIN["crossing_error"] - 10)


# configurations and the design file
def test_taps_end_at_the_top_tap():
    assert START.taps_v[-1] == START.top_tap_v
    assert np.diff(START.taps_v) == pytest.approx(START.step_mv / 1000)


def test_ratios_widen_ml1_and_mu2():
    config = replace(START, amps=tuple(replace(amp, lower=replace(amp.lower, ratio=1.5),
                                                upper=replace(amp.upper, ratio=0.5)) for amp in START.amps))
    sizes = sizing.amp_sizes(config, config.amps[1])
    assert sizes["ML1"].width_um == pytest.approx(1.5 * sizes["ML2"].width_um)
    assert sizes["MU2"].width_um == pytest.approx(0.5 * sizes["MU1"].width_um)


def test_reference_copies_scale_with_the_bias_current():
    block = sizing.block(START)
    assert block.bias.tail.width_um == pytest.approx(START.tail.width_um * START.bias_ua / START.tail_ua)


def test_design_section_reads_back(tmp_path):
    path = tmp_path / "design.yaml"
    path.write_text("kit: sky130\nsupply_v: 1.8\n")
    sizing.write_config(path, START, ["a figure"])
    assert sizing.load_config(path) == sizing.rounded(START)
    text = path.read_text()
    assert text.startswith("kit: sky130\n")
    assert sizing.MARKER.format(kit="sky130") in text
    # writing again replaces the section and keeps the head
    sizing.write_config(path, replace(START, step_mv=110.0), [])
    assert sizing.load_config(path).step_mv == 110.0
    assert path.read_text().count("folding_block:") == 1


def test_a_hand_written_block_above_the_marker_is_refused(tmp_path):
    path = tmp_path / "design.yaml"
    path.write_text("kit: sky130\nfolding_block: {}\n")
    with pytest.raises(sizing.ConfigError, match="stands above"):
        sizing.write_config(path, START, [])


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.pop("step_mv"), "step_mv"),
    (lambda data: data.update(tail_ua=-1), "tail_ua"),
    (lambda data: data.update(amplifiers=data["amplifiers"][:2]), "three amplifiers"),
    (lambda data: data["amplifiers"][1]["lower"].pop("length_um"), "missing key"),
    (lambda data: data["amplifiers"][0]["upper"].update(ratio="wide"), "ratio"),
    (lambda data: data.update(assignment="diagonal"), "assignment"),
    (lambda data: data.update(bulk_to_source="yes"), "bulk_to_source"),
])
def test_a_garbled_section_fails(tmp_path, edit, message):
    path = tmp_path / "design.yaml"
    path.write_text("kit: sky130\n")
    sizing.write_config(path, START, [])
    data = yaml.safe_load(path.read_text())
    edit(data["folding_block"])
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(sizing.ConfigError, match=message):
        sizing.load_config(path)


def test_missing_design_or_section_fails(tmp_path):
    with pytest.raises(sizing.ConfigError, match="no such design file"):
        sizing.load_config(tmp_path / "none.yaml")
    path = tmp_path / "design.yaml"
    path.write_text("kit: sky130\n")
    with pytest.raises(sizing.ConfigError, match="no folding_block section"):
        sizing.load_config(path)


# search
def test_encode_and_decode_agree():
    config = search.decode(search.encode(START), START)
    assert search.encode(config) == pytest.approx(search.encode(START))
    assert config.amps[0].lower.ratio == pytest.approx(START.amps[0].lower.ratio)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_score_follows_the_worst_row_in_either_order(order):
    parts = [("crossing_error", (5.0, "ss_hot")), ("input_span", (0.02, "ss_cold"))]
    verdict = sizing.Verdict(dict(parts[index] for index in order))
    # 5 mV of 10 and 0.02 V of 0.1, so the error row leads, above the bandwidth's cap
    assert search.score(verdict) == pytest.approx(search.BANDWIDTH_CAP + 10 * 0.5 + 0.05 * (0.5 + 0.2))


def test_search_needs_one_evaluation():
    with pytest.raises(ValueError, match="at least one evaluation"):
        search.run(START, 0)


# study
def test_study_changes_one_variable_at_a_time():
    found = dict(study.variants(START))
    assert found["as designed"] == START
    assert found["spread taps (1, 4, 7)"].assignment == "spread"
    assert found["step 10% larger"].step_mv == pytest.approx(START.step_mv * 1.1)
    ends = found["end pairs of two tails, equal sides"]
    assert ends.end_pairs and ends.end_pair_ua == pytest.approx(2 * ends.tail_ua)
    assert 3 * ends.tail_ua + 2 * ends.end_pair_ua + 2 * ends.bias_ua <= 60 + 1e-9


def test_a_new_design_file_names_its_kit(tmp_path):
    path = sizing.write_config(tmp_path / "new.yaml", sizing.start("sg13g2"), [])
    assert path.read_text().startswith("kit: sg13g2\n")
    assert sizing.load_config(path).kit == "sg13g2"


def test_gate_area_counts_every_device():
    config = START
    amp = config.amps[1]
    one = (2 * amp.bottom.width_um * amp.bottom.length_um
           + amp.lower.width_um * (1 + amp.lower.ratio) * amp.lower.length_um
           + amp.upper.width_um * (1 + amp.upper.ratio) * amp.upper.length_um
           + config.tail.width_um * config.tail.length_um + config.cascode.width_um * config.cascode.length_um)
    # the middle amplifier has equal sides, the outer ones one wider side each
    assert sizing.gate_area_um2(config) > 3 * one
    assert sizing.gate_area_um2(replace(config, amps=(amp, amp, amp))) == pytest.approx(
        3 * one + config.diode.width_um * config.diode.length_um
        + (config.tail.width_um * config.tail.length_um + config.cascode.width_um * config.cascode.length_um)
        * config.bias_ua / config.tail_ua)


def test_length_choices_are_the_start_and_its_neighbours():
    choices = search.length_choices(START)
    assert (0.15, 0.5) in choices and (0.25, 1.0) in choices and (0.15, 0.25) in choices
    assert all(top in (0.15, 0.25) and bottom in (0.25, 0.5, 1.0) for top, bottom in choices)
    assert len(choices) == 6


def test_a_bottom_pair_may_be_shorter_than_its_top_pairs():
    # the SG13G2 stack wants 0.13 um bottom pairs under longer top pairs (design review R23)
    start = search.with_lengths(sizing.start("sg13g2"), 0.5, 0.13)
    choices = search.length_choices(start)
    assert (0.5, 0.13) in choices and (0.25, 0.13) in choices and (0.5, 0.25) in choices


def test_other_lengths_leave_the_other_polarity_alone():
    mixed = search.complementary(START, False)
    moved = search.with_lengths(mixed, 0.25, 1.0)
    assert moved.amps[0] == mixed.amps[0]
    assert moved.amps[1].lower.length_um == 0.25 and moved.amps[2].bottom.length_um == 1.0


def test_other_lengths_keep_every_w_over_l():
    moved = search.with_lengths(START, 0.25, 1.0)
    for before, after in zip(START.amps, moved.amps):
        for part in ("bottom", "lower", "upper"):
            old, new = getattr(before, part), getattr(after, part)
            assert new.width_um / new.length_um == pytest.approx(old.width_um / old.length_um)
            assert new.ratio == old.ratio
    assert moved.amps[0].lower.length_um == 0.25 and moved.amps[0].bottom.length_um == 1.0


# PMOS amplifiers in a design file
MIXED = "tests/cases/mixed_sky130.yaml"


def test_committed_sky130_design_loads_and_writes_as_before():
    # an NMOS-only section is written exactly as it stands, with no key of the PMOS amplifiers
    text = (kits.ROOT / "designs" / "sky130.yaml").read_text()
    config = sizing.load_config(kits.ROOT / "designs" / "sky130.yaml")
    assert not config.has_pmos and config.pmos_tail is None
    written = sizing.section(config, [])
    assert text.endswith(written.split("\n", 1)[1])
    assert "polarity" not in written and "pmos_" not in written


def test_committed_sg13g2_design_is_complementary_and_reads_back(tmp_path):
    config = sizing.load_config(kits.ROOT / "designs" / "sg13g2.yaml")
    assert config.has_pmos and None not in (config.pmos_tail, config.pmos_cascode, config.pmos_diode)
    path = sizing.write_config(tmp_path / "sg13g2.yaml", config, [])
    assert sizing.load_config(path) == sizing.rounded(config)


def test_committed_sg13g2_design_writes_as_it_stands():
    text = (kits.ROOT / "designs" / "sg13g2.yaml").read_text()
    written = sizing.section(sizing.load_config(kits.ROOT / "designs" / "sg13g2.yaml"), [])
    assert text.endswith(written.split("\n", 1)[1])


def test_mixed_design_reads_back(tmp_path):
    config = sizing.load_config(MIXED)
    assert [amp.polarity for amp in config.amps] == ["pmos", "nmos", "nmos"]
    path = sizing.write_config(tmp_path / "mixed.yaml", config, ["a figure"])
    assert sizing.load_config(path) == sizing.rounded(config)
    assert path.read_text().count("polarity: pmos") == 1


def test_pmos_amplifier_takes_the_pmos_tail_and_its_own_bulk():
    config = sizing.load_config(MIXED)
    config = replace(config, amps=(replace(config.amps[0], bulk_to_source=True), *config.amps[1:]))
    pmos, nmos = sizing.amp_sizes(config, config.amps[0]), sizing.amp_sizes(config, config.amps[1])
    assert pmos.polarity == "pmos" and pmos["MT"].width_um == 160.0 and pmos["MC"].width_um == 80.0 and pmos.bulk_to_source
    assert nmos.polarity == "nmos" and nmos["MT"].width_um == 19.46 and not nmos.bulk_to_source
    bias = sizing.block(config).bias_pmos
    assert bias.polarity == "pmos" and bias.current_ua == config.bias_ua
    assert bias.tail.width_um == pytest.approx(160.0 * config.bias_ua / config.tail_ua)
    assert bias.diode.width_um == 16.0


def test_gate_area_counts_the_pmos_reference():
    config = sizing.load_config(MIXED)
    without = replace(config, amps=tuple(replace(amp, polarity="nmos") for amp in config.amps))
    # the PMOS amplifier's tail and cascode in place of the NMOS ones, and the PMOS reference
    scale = config.bias_ua / config.tail_ua
    tails = (160 * 2 + 80 * 1) - (19.46 * 4 + 10.92 * 1)
    reference = 16 * 2 + (160 * 2 + 80 * 1) * scale
    assert sizing.gate_area_um2(config) - sizing.gate_area_um2(without) == pytest.approx(tails + reference)


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["amplifiers"][0].update(polarity="cmos"), r"amplifiers\[0\]\.polarity: unknown 'cmos'"),
    (lambda data: data.pop("pmos_tail"), "pmos_tail: a PMOS amplifier needs the PMOS tail"),
    (lambda data: data["pmos_diode"].pop("width_um"), r"pmos_diode: missing key 'width_um'"),
    (lambda data: data["amplifiers"][0].update(bulk_to_source="yes"), r"amplifiers\[0\]\.bulk_to_source: expected true"),
])
def test_a_garbled_pmos_section_fails_naming_the_file(tmp_path, edit, message):
    data = yaml.safe_load((kits.ROOT / MIXED).read_text())
    edit(data["folding_block"])
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(sizing.ConfigError, match=message) as error:
        sizing.load_config(path)
    assert str(path) in str(error.value)


def test_unknown_polarity_fails_in_a_configuration():
    with pytest.raises(sizing.ConfigError, match="unknown 'cmos'"):
        replace(START.amps[0], polarity="cmos")


def test_drawn_block_refuses_a_pmos_amplifier_without_its_units():
    from ellfoldsize import block

    drawn = block.load(kits.ROOT / "designs" / "sky130.yaml")
    config = sizing.load_config(MIXED)
    with pytest.raises(block.BlockError, match="^block_cell: a PMOS amplifier needs pmos_tail_units and pmos_cascode_units$"):
        block.build(config, drawn.drawing)


def test_report_names_each_amplifier_of_a_mixed_block():
    config = sizing.load_config(MIXED)
    item = figures()
    lines = sizing.report(config, {"tt": item}, TABLE)
    assert "amplifiers: A1 PMOS (bulk at VDD), A2 NMOS (bulk at VSS), A3 NMOS (bulk at VSS); " \
           "PMOS reference at 7.22 uA x 2 more" in lines
    assert "the MB2 margin is that of the first NMOS amplifier, A2, at its REF1" in lines
    assert not any(line.startswith("amplifiers:") for line in sizing.report(START, {"tt": item}, TABLE))


# offset-parallel blocks (design review R31)
STEP = 0.1
TAPS = tuple(round(0.8 + STEP * index, 6) for index in range(9))
NMOS_ONLY = ("nmos", "nmos", "nmos")
MIXED_POLARITIES = ("pmos", "nmos", "nmos")


def fit(windows, polarities=NMOS_ONLY, supply=1.7, taps=TAPS):
    return sizing.offset_fit(taps, STEP, polarities, "contiguous", windows, supply)


@pytest.mark.parametrize("offset", [-1e-3, 1e-3])
def test_offset_blocks_just_past_an_nmos_window(offset):
    # block 4 moves A1's REF1 down by three quarter steps, to 0.725 V
    result = fit({"tt": (0.725 - offset, 0.0, 0.0)})
    assert result.fits == (offset > 0)
    assert result.margin_v == pytest.approx(offset)
    assert "A1 of block 4 at tt" in result.where


@pytest.mark.parametrize("offset", [-1e-3, 1e-3])
def test_offset_blocks_just_past_a_pmos_window(offset):
    # block 1 keeps A1's REF3 at 1.0 V, the highest of the four
    result = fit({"tt": (1.0 + offset, 0.0, 0.0)}, MIXED_POLARITIES)
    assert result.fits == (offset > 0)
    assert result.margin_v == pytest.approx(offset)
    assert "A1 of block 1 at tt" in result.where


@pytest.mark.parametrize("offset", [-1e-3, 1e-3])
def test_offset_blocks_just_past_the_supply_and_vss(offset):
    above = fit({"tt": (0.0, 0.0, 0.0)}, supply=1.6 + offset)
    assert above.fits == (offset > 0) and above.margin_v == pytest.approx(offset)
    assert "TAP9 of block 1" in above.where
    # block 4 puts TAP1 three quarter steps below the block's own
    low = tuple(round(tap - 0.8 + 0.075 + offset, 6) for tap in TAPS)
    below = fit({"tt": (-1.0, -1.0, -1.0)}, taps=low)
    assert below.fits == (offset > 0) and below.margin_v == pytest.approx(offset)
    assert "TAP1 of block 4" in below.where


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_offset_blocks_keep_the_worst_corner_in_either_order(order):
    windows = {"tt": (0.73, 0.0, 0.0), "ss_cold": (0.76, 0.0, 0.0)}
    result = fit({name: windows[name] for name in order})
    assert result.margin_v == pytest.approx(-0.035) and "at ss_cold" in result.where


def test_offset_blocks_fail_on_a_missing_window():
    result = fit({"tt": (0.0, float("nan"), 0.0)})
    assert not result.fits and result.margin_v == -math.inf and "A2 of block 1 at tt: no window" in result.where
    with pytest.raises(sizing.ConfigError, match="at least one corner"):
        fit({})
    with pytest.raises(sizing.ConfigError, match="2 windows for 3 amplifiers"):
        fit({"tt": (0.0, 0.0)})


def test_window_report_prints_the_figure():
    lines = sizing.window_report(START, {"tt": (0.6, 0.6, float("nan"))})
    assert any(line.startswith("tt") and "none" in line for line in lines)
    assert lines[-1].startswith("offset_blocks_fit: no, worst margin -inf mV (A3 of block 1 at tt: no window)")


def test_model_and_study_of_a_block_that_fails_its_boundary(capsys):
    from ellfoldsize import cli

    assert cli.main(["model", "--kit", "sky130", "--design", MIXED, "--corner", "tt", "--jobs", "1"]) == 2
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "step of 160.00 mV at the polarity boundary between A1 (PMOS) and A2 (NMOS)" in printed.err
    assert "at ss_cold" in printed.err

    # the study prints every variant, each refused variant as a row that says why
    assert cli.main(["study", "--kit", "sky130", "--design", MIXED, "--corner", "tt", "--jobs", "1"]) == 0
    rows = capsys.readouterr().out.splitlines()[2:]
    assert len(rows) == len(study.variants(sizing.load_config(MIXED)))
    assert any(row.startswith("| as designed | refused: the step of 160.00 mV") for row in rows)
    assert any(row.startswith("| end pairs of one tail, equal sides | refused: end pairs are NMOS pairs") for row in rows)
    assert any(row.startswith("| spread taps (1, 4, 7) | refused: ") and "contiguous taps" in row for row in rows)


# bandwidth in the verdict and the report
def with_bandwidth(values, corner="tt"):
    found = figures(corner=corner)
    found.bw_mhz = np.array(values, float)
    return found


def test_bandwidth_row_just_inside_and_just_past():
    inside = sizing.verdict({"tt": with_bandwidth([50.01] + [80.0] * 8)}, TABLE)
    assert inside.shortfalls["bandwidth"][0] == pytest.approx(-0.01)
    past = sizing.verdict({"tt": with_bandwidth([80.0] * 8 + [49.99])}, TABLE)
    assert past.missed == ["bandwidth"]


@pytest.mark.parametrize("values", [[30.0, 60.0], [60.0, 30.0]])
def test_bandwidth_takes_the_least_tap_in_either_order(values):
    verdict = sizing.verdict({"tt": with_bandwidth(values + [90.0] * 7)}, TABLE)
    assert verdict.shortfalls["bandwidth"][0] == pytest.approx(20.0)


def test_a_tap_without_a_bandwidth_misses_the_row():
    # a response inside the band to the end of the grid is no figure, never a pass
    verdict = sizing.verdict({"tt": with_bandwidth([np.nan] + [900.0] * 8)}, TABLE)
    assert math.isinf(verdict.shortfalls["bandwidth"][0]) and verdict.missed == ["bandwidth"]


def test_figures_without_bandwidth_leave_the_row_out():
    assert "bandwidth" not in sizing.verdict({"tt": figures()}, TABLE).shortfalls


@pytest.mark.parametrize("values, expected", [
    ([40.0, 20.0, 30.0], "20.0 at tap 2"),
    ([20.0, 40.0, 30.0], "20.0 at tap 1"),
    ([40.0, np.nan, 10.0], "none at tap 2"),
])
def test_worst_tap(values, expected):
    assert sizing.worst_tap(values) == expected


def test_report_prints_the_bandwidth_by_tap():
    config = sizing.load_config("designs/sky130.yaml")
    results = {"tt": with_bandwidth([np.nan, 118.4] + [40.0] * 6 + [25.5]),
               "ss_hot": with_bandwidth([29.9, 4.5] + [60.0] * 7, corner="ss_hot")}
    for item in results.values():
        item.ladder_step_ohm = 4000.0
    lines = sizing.report(config, results, TABLE)
    start = lines.index(sizing.bandwidth_heading(results))
    assert "taps on the design's ladder" in lines[start]
    assert lines[start + 2].split()[:3] == ["tt", "-", "118.4"] and lines[start + 2].endswith("none at tap 1")
    assert lines[start + 3].endswith("4.5 at tap 2")


def test_search_keeps_each_amplifier_polarity():
    mixed = sizing.load_config("tests/cases/mixed_sky130.yaml")
    decoded = search.decode(search.encode(mixed), mixed)
    assert [amp.polarity for amp in decoded.amps] == ["pmos", "nmos", "nmos"]
    moved = search.with_lengths(mixed, 0.25, 1.0)
    assert [amp.polarity for amp in moved.amps] == ["pmos", "nmos", "nmos"]
    assert [amp.bulk_to_source for amp in moved.amps] == [amp.bulk_to_source for amp in mixed.amps]


# the bandwidth in the search
def test_bandwidth_margin_is_a_share_of_the_row():
    wanted = TABLE["bandwidth"].minimum * (1 + bandwidth.HELD_WITHIN)
    inside = sizing.verdict({"tt": with_bandwidth([wanted + 0.01] * 9)}, TABLE, sizing.MARGIN)
    past = sizing.verdict({"tt": with_bandwidth([wanted - 0.01] * 9)}, TABLE, sizing.MARGIN)
    assert inside.shortfalls["bandwidth"][0] == pytest.approx(-0.01)
    assert past.missed == ["bandwidth"]


def test_bandwidth_margin_is_never_below_the_model_error_held_in_its_tests():
    assert sizing.MARGIN["bandwidth"] >= bandwidth.HELD_WITHIN >= 0.15


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_any_other_row_missed_scores_above_any_bandwidth(order):
    slow = sizing.Verdict({"crossing_error": (-1.0, "tt"), "bandwidth": (57.5, "ss_hot")})
    short = sizing.Verdict({"crossing_error": (0.01, "ff_hot"), "bandwidth": (-5.0, "ss_hot")})
    scores = [search.score(verdict) for verdict in (slow, short)]
    ranked = [scores[index] for index in order]
    assert max(ranked) == scores[1] and min(ranked) == scores[0]
    assert scores[0] == pytest.approx(57.5 / search.SCALE["bandwidth"])


def test_bandwidth_share_is_capped_and_a_tap_without_one_counts_as_the_cap():
    verdict = sizing.Verdict({"crossing_error": (-1.0, "tt"), "bandwidth": (math.inf, "tt")})
    assert search.score(verdict) == search.BANDWIDTH_CAP


def test_bandwidth_met_with_every_other_row_settles_the_search():
    verdict = sizing.Verdict({"crossing_error": (-1.0, "tt"), "bandwidth": (-0.5, "tt")})
    assert search.score(verdict) <= 0


def test_decode_scales_the_other_polarity_with_the_reference():
    mixed = sizing.load_config("tests/cases/mixed_sky130.yaml")
    vector = search.encode(mixed)
    # the reference is the first NMOS amplifier, A2
    assert vector[3] == pytest.approx(math.log(mixed.amps[1].lower.width_um))
    vector[3] += math.log(2)
    vector[5] += math.log(1.5)
    decoded = search.decode(vector, mixed)
    assert decoded.amps[0].lower.width_um == pytest.approx(2 * mixed.amps[0].lower.width_um)
    assert decoded.amps[2].lower.width_um == pytest.approx(2 * mixed.amps[1].lower.width_um)
    assert decoded.amps[0].bottom.width_um == pytest.approx(mixed.amps[0].bottom.width_um)
    assert decoded.pmos_tail.width_um == pytest.approx(1.5 * mixed.pmos_tail.width_um)
    assert decoded.pmos_cascode.width_um == pytest.approx(mixed.pmos_cascode.width_um)


def test_architectures_cover_both_polarities_and_bulks():
    found = search.architectures(START)
    assert len(found) == 5
    shapes = [([amp.polarity for amp in config.amps], config.bulk_to_source) for _, config in found]
    assert shapes == [(["nmos"] * 3, False), (["nmos"] * 3, True), (["pmos", "nmos", "nmos"], False),
                      (["pmos", "nmos", "nmos"], False), (["pmos", "nmos", "nmos"], True)]
    # A1's own bulk on its source beside NMOS amplifiers with theirs at VSS
    assert [amp.bulk_to_source for amp in found[3][1].amps] == [True, None, None]
    assert [amp.bulk_to_source for amp in found[2][1].amps] == [None, None, None]
    assert found[2][1].pmos_tail == sizing.Pair(*search.PMOS_TAIL)
    assert found[0][1].pmos_tail is None


def test_a_complementary_block_may_take_a_larger_step():
    table = sizing.rows("sky130")
    nmos = search.space(START, table).high[0]
    mixed = search.space(search.complementary(START, False), table).high[0]
    assert nmos == pytest.approx(table["input_span"].minimum / 8 * 1000 * 1.25)
    assert mixed == pytest.approx((START.top_tap_v - search.LOWEST_PMOS_TAP_V) / 8 * 1000)


def test_the_budget_holds_the_step_to_eight_and_three_quarter_steps():
    table = sizing.rows("sky130")
    mixed = search.complementary(START, False)
    budgeted = search.space(mixed, table, budget=True).high[0]
    assert search.BUDGET_STEPS == 8.75
    assert budgeted == pytest.approx((START.top_tap_v - search.LOWEST_PMOS_TAP_V) / 8.75 * 1000)
    # an NMOS block's step range is not the budget's
    assert search.space(START, table, budget=True).high[0] == search.space(START, table).high[0]


def test_the_diode_fraction_is_encoded_and_decoded():
    index = search.NAMES.index("diode_fraction")
    vector = search.encode(START)
    assert math.exp(vector[index]) == pytest.approx(search.diode_fraction(START))
    vector[index] = math.log(0.1)
    decoded = search.decode(vector, START)
    assert search.diode_fraction(decoded) == pytest.approx(0.1)
    vector[index] = math.log(0.05)
    assert search.diode_fraction(search.decode(vector, START)) == pytest.approx(0.05)
    assert search.space(START, TABLE).low[index] < math.log(0.05) < search.space(START, TABLE).high[index]


BEFORE = "tests/cases/sky130_before_bandwidth.yaml"


@pytest.mark.parametrize("step, short, side", [(160.0, True, "PMOS REF3"), (171.0, False, "PMOS REF3"),
                                               (185.0, True, "NMOS REF1")])
def test_boundary_shortfall_on_both_sides(step, short, side):
    # every bulk on its source and no VDS margin: a room of a few mV near 171 mV (0.594 V against 0.607 V),
    # the PMOS window closing below it and the NMOS one above
    config = replace(search.complementary(sizing.load_config(BEFORE), True), step_mv=step)
    found = search.boundary_shortfall(config, gmid.DEFAULT_FOLDER, margin_v=0.0)
    assert (found.shortfall_v > 0) == short
    assert side in found.where and "ss_cold" in found.where


def test_boundary_margin_takes_room_away():
    config = replace(search.complementary(sizing.load_config(BEFORE), True), step_mv=171.0)
    bare = search.boundary_shortfall(config, gmid.DEFAULT_FOLDER, margin_v=0.0)
    held = search.boundary_shortfall(config, gmid.DEFAULT_FOLDER, margin_v=search.BOUNDARY_MARGIN_V)
    assert bare.shortfall_v < 0 < held.shortfall_v


def test_the_offset_blocks_move_the_nmos_side_down_by_three_quarter_steps():
    config = replace(search.complementary(sizing.load_config(BEFORE), True), step_mv=180.0)
    alone = search.boundary_shortfall(config, gmid.DEFAULT_FOLDER, margin_v=0.0)
    four = search.boundary_shortfall(config, gmid.DEFAULT_FOLDER, margin_v=0.0, blocks=4)
    # at 180 mV the NMOS side sets the shortfall, and the lowest copy's REF1 is 135 mV lower
    assert "NMOS REF1" in alone.where and "NMOS REF1" in four.where and "4 offset blocks" in four.where
    assert four.shortfall_v - alone.shortfall_v == pytest.approx(0.135, abs=1e-9)


def test_an_nmos_block_has_no_boundary_to_miss():
    found = search.boundary_shortfall(sizing.load_config(BEFORE), gmid.DEFAULT_FOLDER)
    assert found.shortfall_v == -math.inf


def test_boundary_room_refuses_the_bulk_at_the_rails(monkeypatch):
    monkeypatch.setattr(search, "BOUNDARY_STEPS", 3)
    config = search.complementary(sizing.load_config(BEFORE), False)
    room, step = search.boundary_room(config, TABLE, gmid.DEFAULT_FOLDER)
    assert room.shortfall_v > 0
    bounds = search.space(config, TABLE)
    tried = np.linspace(bounds.low[0], bounds.high[0], 3)
    assert np.isclose(tried, step).any()
