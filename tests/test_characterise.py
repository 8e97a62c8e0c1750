import tomllib
from pathlib import Path

import pytest

from measure import characterise
from measure.bench import BenchError, Environment
from measure.characterise import DECKS, KEYS, deck_text, parameters, parse_figures

CASES = Path(__file__).resolve().parent / "cases"


def deck(name):
    return next(deck for deck in DECKS if deck.name == name)


# The case logs are the five decks of one call at tt with mismatch seed 1, so the weights and the
# offsets carry that draw.
def case_figures(name):
    text = (CASES / f"characterise_{name}.log").read_text()
    return parse_figures(text, deck(name).figures, name)


def all_figures():
    return {name: case_figures(name) for name in ("timing", "weights", "offset", "switch", "noise")}


def environment(tmp_path):
    return Environment("tt", 1.8, 1.0, 0.9, "/models/header.spice", "/cells/cells.spice", tmp_path)


# PARSERS ON KNOWN LOGS
def test_timing_log():
    figures = case_figures("timing")
    assert figures["decision_1mv_ns"] == pytest.approx(2.68317)
    assert figures["decision_100mv_ns"] == pytest.approx(1.83762)
    assert figures["settle_delay_1mv_ns"] == pytest.approx(4.17588)


def test_parameters_from_known_logs():
    result = parameters(all_figures())
    assert sorted(result) == sorted(KEYS)
    assert result["decision_s_1mv"] == pytest.approx(2.68317e-9)
    assert result["decision_s_10mv"] == pytest.approx(2.46181e-9)
    assert result["decision_s_100mv"] == pytest.approx(1.83762e-9)
    assert result["clkc_fall_s"] == pytest.approx(0.25202e-9)
    assert result["ready_high_s"] == pytest.approx(0.85842e-9)
    assert result["settle_delay_s"] == pytest.approx(4.17588e-9)
    assert result["ron_ohm_0"] == pytest.approx(79.816)
    assert result["ron_ohm_5"] == pytest.approx(102.42)
    assert result["hold_delay_s"] == pytest.approx(1.21096e-9)
    assert result["weight_p_8"] == pytest.approx(250.741)
    assert result["weight_n_0"] == pytest.approx(0.966912)
    assert result["top_cap_f"] == pytest.approx(4839.0e-15)
    assert result["comparator_noise_v"] == pytest.approx(0.256051e-3)


def test_signed_offsets_keep_their_sign():
    # Both offsets of seed 1 are negative.
    result = parameters(all_figures())
    assert result["comparator_offset_v"] == pytest.approx(-1.74875e-3)
    assert result["switch_offset_v"] == pytest.approx(-0.4737e-3)


def test_hold_delay_is_the_least_in_either_order():
    for slow, fast in ((0, 5), (5, 0)):
        figures = all_figures()
        figures["switch"][f"hold_delay_{slow}_ns"] = 3.0
        figures["switch"][f"hold_delay_{fast}_ns"] = 0.5
        assert parameters(figures)["hold_delay_s"] == pytest.approx(0.5e-9)


# BROKEN LOGS
def test_missing_figure_raises():
    text = (CASES / "characterise_timing.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("decision_10mv_ns"))
    with pytest.raises(BenchError, match="no figure decision_10mv_ns"):
        parse_figures(text, deck("timing").figures, "timing")


@pytest.mark.parametrize("line", ["vn_mv = 0.25x", "vn_mv = failed", "vn_mv 0.256", "vn_mv = nan",
                                  "vn_mv = 0.256 0.3"])
def test_garbled_line_raises(line):
    text = "pair_vds_mv = 280.5\ndensity_nv = 13.1\ntint_ns = 1.31\n" + line + "\n"
    with pytest.raises(BenchError, match="vn_mv"):
        parse_figures(text, deck("noise").figures, "noise")


def test_figure_printed_twice_raises():
    text = "offset_signed_mv = 1.0\noffset_signed_mv = 2.0\noffset_bracket_mv = 0.0625\noffset_mv = 1.0\n"
    with pytest.raises(BenchError, match="2 times"):
        parse_figures(text, deck("offset").figures, "offset")


def test_longer_name_is_not_the_figure():
    text = "offset_signed_mv = 1.0\noffset_bracket_mv = 0.0625\noffset_mv_other = 1.0\n"
    with pytest.raises(BenchError, match="no figure offset_mv"):
        parse_figures(text, deck("offset").figures, "offset")


def test_missing_or_negative_parameter_raises():
    figures = all_figures()
    del figures["noise"]["vn_mv"]
    with pytest.raises(KeyError):
        parameters(figures)
    figures = all_figures()
    figures["switch"]["ron_2_ohm"] = -88.0
    with pytest.raises(BenchError, match="ron_ohm_2"):
        parameters(figures)


# DECK TEXT
def test_mismatch_seed_comes_before_the_header(tmp_path):
    text = deck_text(environment(tmp_path), deck("weights"), 7).splitlines()
    seed = text.index(".option seed=7")
    header = text.index(".include /models/header.spice")
    switch = text.index(".param MC_MM_SWITCH=1")
    assert seed < header < switch < text.index(".include /cells/cells.spice")


def test_nominal_and_unmatched_decks_draw_nothing(tmp_path):
    env = environment(tmp_path)
    for text in (deck_text(env, deck("weights"), None), deck_text(env, deck("timing"), 7),
                 deck_text(env, deck("noise"), 7)):
        assert "seed" not in text
        assert "MC_MM_SWITCH" not in text
        assert ".include /models/header.spice" in text


def test_every_printed_name_of_a_template_is_a_figure():
    for block in DECKS:
        assert len(set(block.figures)) == len(block.figures)
        assert (characterise.ROOT / block.source).exists()


def test_switch_runs_the_sign_off_deck(tmp_path):
    text = deck_text(environment(tmp_path), deck("switch"))
    assert text.startswith("Bukrin sample switch bench at tt\n")
    assert "$ROOT" not in text
    assert f".include {characterise.ROOT}/spice/sample_switch_well.spice" in text
    for figure in ("level_{$count}_v", "ron_{$count}_ohm", "hold_delay_{$count}_ns"):
        assert f'echo "{figure} = ' in text


def test_one_deck_a_block_run():
    # A block run that has a signoff bench uses that bench's deck, and no deck is copied.
    config = tomllib.loads((characterise.ROOT / "signoff" / "bukrin.toml").read_text())
    decks = {bench["name"]: bench["deck"] for bench in config["bench"] if "deck" in bench}
    assert deck("offset").source == decks["offset"]
    assert deck("noise").source == decks["noise"]
    assert deck("switch").source == decks["switch"]
    bench_texts = {(characterise.ROOT / path).read_text().split("\n", 1)[1] for path in decks.values()}
    for path in sorted((characterise.ROOT / "benches" / "blocks").glob("*.sp")):
        assert path.read_text().split("\n", 1)[1] not in bench_texts, path.name


def test_a_drawn_deck_has_its_seed_before_the_header():
    text = "title\n.include /h.spice\n.include /c.spice\nbody\n"
    lines = characterise.mismatch_deck(text, "/h.spice", 3).split("\n")
    assert lines[:5] == ["title", ".option seed=3", ".include /h.spice", ".param MC_MM_SWITCH=1", ".include /c.spice"]
    with pytest.raises(BenchError):
        characterise.mismatch_deck(text + ".include /h.spice\n", "/h.spice", 3)
    with pytest.raises(BenchError):
        characterise.mismatch_deck("title\nbody\n", "/h.spice", 3)


# RUNS
def test_failed_deck_fails_the_call(tmp_path, monkeypatch):
    def fake_run(text, name, directory):
        directory.mkdir(parents=True, exist_ok=True)
        source = CASES / f"characterise_{name}.log"
        if name == "offset":
            raise BenchError("ngspice exited with 1")
        (directory / f"{name}.log").write_text(source.read_text())
        return 1.0

    monkeypatch.setattr(characterise, "run_ngspice", fake_run)
    with pytest.raises(BenchError, match="exited with 1"):
        characterise.characterise(environment(tmp_path), tmp_path)


def test_call_returns_every_key_and_cpu(tmp_path, monkeypatch):
    def fake_run(text, name, directory):
        directory.mkdir(parents=True, exist_ok=True)
        (directory / f"{name}.log").write_text((CASES / f"characterise_{name}.log").read_text())
        return 2.5

    monkeypatch.setattr(characterise, "run_ngspice", fake_run)
    measured = characterise.measure_blocks(environment(tmp_path), tmp_path, mismatch_seed=1)
    assert sorted(measured.parameters) == sorted(KEYS)
    assert all(isinstance(value, float) for value in measured.parameters.values())
    assert measured.cpu == {block.name: 2.5 for block in DECKS}


# CONVERTER ORDER
FIXTURE_TEXT = """vdd vdd 0 1.8
xbuf_a a 0 0 v v a_out sky130_fd_sc_hd__buf_2
xbuf_b b 0 0 v v b_out sky130_fd_sc_hd__buf_2
xdut p n
+ out bukrin_adc
"""
CONVERTER_TEXT = """.subckt bukrin_adc P N OUT
xswitch_p P TP S H V G sample_switch
xdac_p TP D0 D1
+ V G cdac
xcomparator TP TN CK OP ON V G comparator
.ends bukrin_adc
"""


def test_converter_ahead_lists_the_fixture_then_the_converter():
    ahead = characterise.converter_ahead("xcomparator", FIXTURE_TEXT, CONVERTER_TEXT)
    assert ahead == [("sky130_fd_sc_hd__buf_2", 6)] * 2 + [("sample_switch", 6), ("cdac", 5)]
    assert characterise.converter_ahead("xswitch_p", FIXTURE_TEXT, CONVERTER_TEXT) == [("sky130_fd_sc_hd__buf_2", 6)] * 2
    with pytest.raises(BenchError):
        characterise.converter_ahead("xready", FIXTURE_TEXT, CONVERTER_TEXT)


def test_converter_order_puts_the_copies_first():
    deck = ("title\n.include /h.spice\nxr a b 0 sky130_fd_pr__res_high_po w=0.35 l=50\n"
            "xbuf s 0 0 v v t\n+ sky130_fd_sc_hd__buf_2\nxdut a b c comparator\nxload c 0 inv\n"
            ".control\ntran 1n 10n\n.endc\n.end")
    text = characterise.converter_order(deck, "xdut", [("sample_switch", 3)]).split("\n")
    assert text[:6] == ["title", ".include /h.spice", "xahead0 0 0 0 sample_switch", "xdut a b c comparator",
                        "xload c 0 inv", "xr a b 0 sky130_fd_pr__res_high_po w=0.35 l=50"]
    assert text[6:9] == ["xbuf s 0 0 v v t", "+ sky130_fd_sc_hd__buf_2", ".control"]
    with pytest.raises(BenchError):
        characterise.converter_order(deck, "xmissing", [])


def test_the_real_decks_take_the_converter_order(tmp_path):
    env = environment(tmp_path)
    for name, dut_instance, block_instance, count in (("offset", "xdut", "xcomparator", 17),
                                                      ("weights", "xswitch_p", "xswitch_p", 13)):
        ahead = characterise.converter_ahead(block_instance)
        assert len(ahead) == count
        text = characterise.converter_order(deck_text(env, deck(name), 1), dut_instance, ahead)
        names = [entry[2] for entry in characterise.instance_lines(text)]
        assert names[:count + 1] == [f"xahead{index}" for index in range(count)] + [dut_instance]
        assert sorted(names[count:]) == sorted(entry[2] for entry in characterise.instance_lines(deck_text(env, deck(name), 1)))


def test_converter_includes_are_anchored(tmp_path):
    (tmp_path / "wrapper.spice").write_text("* wrapper\n")
    top = ".include wrapper.spice\n.subckt top a b\nx1 a b wrapper\n.ends\n"
    assert characterise.converter_includes(top, tmp_path) == [f".include {tmp_path / 'wrapper.spice'}"]
    with pytest.raises(BenchError):
        characterise.converter_includes(".include absent.spice\n", tmp_path)


def test_the_converter_defines_its_switch_wrapper():
    lines = characterise.converter_includes()
    assert any(line.endswith("/spice/sample_switch_well.spice") for line in lines)
