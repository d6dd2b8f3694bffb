"""Results table"""

from hipsi import results


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,{netlist}\n"
                                                             for row, where, value, netlist in rows))
    return path


def write_limits(path):
    path.write_text('[[spec]]\nname = "gain"\nfigure = "settling.gain_pct"\nmin = -1\nmax = 1\n'
                    '[[spec]]\nname = "noise"\nfigure = "noise.density_nv"\nmax = 30\n')
    return path


def test_deck_text_follows_includes_from_file_to_file(tmp_path):
    (tmp_path / "levels").mkdir()
    (tmp_path / "levels" / "top.spice").write_text(".include inner.spice\nxtop a b top\n")
    (tmp_path / "levels" / "inner.spice").write_text("xcore a b integ1_core\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("Title\n.include levels/top.spice\n.include levels/top.spice\n")
    text = results.deck_text(deck)
    assert "integ1_core" in text
    assert text.count("xtop a b top") == 1


def test_deck_text_of_a_missing_include_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title\n.include nowhere.spice\n")
    try:
        results.deck_text(deck)
    except OSError:
        return
    raise AssertionError("a missing include was read as empty")


def test_extracted_benches_of_the_project():
    benches = results.extracted_benches()
    assert benches["conversion"] == ["integ1_core"]
    assert benches["stability"] == ["integ1_core"]
    assert benches["model"] == ["integ1_core"]
    assert "noise" not in benches and "monitor" not in benches and "logic" not in benches


def test_table_names_the_extracted_core_and_the_status(tmp_path):
    values = write_values(tmp_path / "values.csv", [("gain", "tt", "0.5", "schematic"), ("gain", "ss_cold", "-2", "schematic"),
                                                    ("noise", "tt", "12", "schematic")])
    pending = tmp_path / "pending"
    pending.write_text("")
    text = results.table(values, configs=(write_limits(tmp_path / "limits.toml"),), pending=pending,
                         extracted={"settling": ["integ1_core"]})
    lines = text.splitlines()
    assert lines[2] == "| gain |  | 0.5 | -2 |  | -1 to 1 | missed | schematic, integ1_core extracted |"
    assert lines[3] == "| noise |  | 12 |  |  | at most 30 | met | schematic |"


def test_table_of_a_layout_run_says_extracted(tmp_path):
    values = write_values(tmp_path / "values.csv", [("noise", "tt", "12", "layout")])
    pending = tmp_path / "pending"
    pending.write_text("")
    text = results.table(values, configs=(write_limits(tmp_path / "limits.toml"),), pending=pending, label=" (alone)")
    assert "| noise (alone) |  | 12 |  |  | at most 30 | met | extracted layout |" in text


def test_read_values_with_a_garbled_value_fails(tmp_path):
    values = write_values(tmp_path / "values.csv", [("gain", "tt", "0.5", "schematic"), ("gain", "ss_cold", "n/a", "schematic")])
    try:
        results.read_values(values)
    except ValueError:
        return
    raise AssertionError("a value that is no number was read")


def test_drawn_cells_read_from_the_configuration(tmp_path):
    config = tmp_path / "design.toml"
    config.write_text('[[cell]]\nname = "integ1_core"\nlayout = "build/core.gds"\n[[cell]]\nname = "bias"\n')
    assert results.drawn_cells(config) == ["integ1_core"]
    assert results.drawn_cells() == ["integ1_core"]


def test_table_names_model_rows_and_their_block_runs(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "resolution"\nfigure = "model.er_bits"\nmin = 14.5\n'
                      '[[spec]]\nname = "model_agreement"\nfigure = "conversion.agreement_codes"\nmin = -3\nmax = 3\n'
                      '[[spec]]\nname = "logic_bench"\nfigure = "logic.failures"\nmax = 0\n'
                      '[[spec]]\nname = "logic_hold"\nfigure = "flow.hold_slack_ns"\nmin = 0\n')
    values = write_values(tmp_path / "values.csv", [("resolution", "tt", "15.7", "schematic"),
                                                    ("model_agreement", "tt", "0", "schematic"),
                                                    ("logic_bench", "tt", "0", "configured"),
                                                    ("logic_hold", "tt", "0.17", "configured")])
    pending = tmp_path / "pending"
    pending.write_text("")
    lines = results.table(values, configs=(limits,), pending=pending,
                          extracted={"model": ["integ1_core"], "conversion": ["integ1_core"]}).splitlines()
    assert lines[2].endswith("| met | model, block runs on schematic, integ1_core extracted |")
    assert lines[3].endswith("| met | model against schematic, integ1_core extracted |")
    assert lines[4].endswith("| met | RTL in Icarus |")
    assert lines[5].endswith("| met | stock OpenROAD flow, sky130hd |")
