import json

import pytest

from gotab import characteristics

HEADER = "row,where,value,unit,netlist\n"


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(order):
    items = list({"tt": 13.4, "slow_hot": 12.4, "fast_cold": 14.2}.items())[::order]
    (low_corner, low), typical, (high_corner, high) = characteristics.spread(dict(items))
    assert (low_corner, low) == ("slow_hot", 12.4)
    assert typical == 13.4
    assert (high_corner, high) == ("fast_cold", 14.2)


def test_spread_without_typical_and_with_nan():
    assert characteristics.spread({"slow_cold": 22.0})[1] is None
    with pytest.raises(characteristics.TableError):
        characteristics.spread({"tt": float("nan")})


def test_values_read_per_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "pout_hi,tt,13.4,dBm,extracted\npout_hi,slow_hot,12.4,dBm,extracted\n")
    rows = characteristics.read_values(path)
    assert rows["pout_hi"]["values"] == {"tt": 13.4, "slow_hot": 12.4}


@pytest.mark.parametrize("text", ["", "row,value\npout_hi,1\n", HEADER + "pout_hi,tt,n/a,dBm,extracted\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(characteristics.TableError):
        characteristics.read_values(path)


def test_missing_model_corner_fails(tmp_path):
    figures = {name: 1.0 for name, _, _ in characteristics.MODEL_FIGURES}
    for corner in characteristics.CORNERS[:-1]:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "model.json").write_text(json.dumps({"figures": figures}))
    with pytest.raises(characteristics.TableError, match=characteristics.CORNERS[-1]):
        characteristics.read_model(tmp_path)


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    assert characteristics.main([str(tmp_path / "nothing"), str(tmp_path / "out.rst")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_table_from_a_small_run(tmp_path):
    values = tmp_path / "run" / "spec"
    values.mkdir(parents=True)
    (values / "values.csv").write_text(HEADER + "pout_hi,tt,13.42,dBm,schematic\npout_hi,slow_hot,12.41,dBm,schematic\n"
                                       "model_agree,tt,0.13,dB,schematic\n")
    for index, corner in enumerate(characteristics.CORNERS):
        folder = values / "model" / corner
        folder.mkdir(parents=True)
        figures = {name: 10.0 + index for name, _, _ in characteristics.MODEL_FIGURES}
        (folder / "model.json").write_text(json.dumps({"figures": figures}))
    config = tmp_path / "gotab.toml"
    config.write_text('[[spec]]\nname = "pout_hi"\nfigure = "rf_hi.pout_dbm"\nabout = "Output"\n'
                      '[[spec]]\nname = "model_agree"\nfigure = "model.agree_db"\nabout = "Agreement"\n'
                      '[[cell]]\nname = "gotab_power"\nlayout = "x.mag"\n')
    output = tmp_path / "table.rst"
    assert characteristics.main([str(tmp_path / "run"), str(output), "--config", str(config)]) == 0
    text = output.read_text()
    assert "12.41 (slow_hot)" in text and "13.42 (tt)" in text
    assert "rf_hi, extracted core" in text
    assert "model, fitted to the extracted core" in text
    # Model figures rise with the corner's index, so fast_cold is greatest and tt least
    assert "10 (tt)" in text and "13 (fast_cold)" in text
