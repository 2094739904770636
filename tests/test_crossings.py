from glassbias import crossings

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


def test_each_figure_lands_in_its_column(tmp_path, capsys):
    path = write(tmp_path, [
        "droop,hot range_ma=4.0,0.25,LSB,schematic\n",
        "droop,cold range_ma=1.0,0.5,LSB,schematic\n",
        "droop,cold range_ma=4.0,0.75,LSB,schematic\n",
        "droop,hot range_ma=1.0,0.125,LSB,schematic\n",
    ])
    assert crossings.main([str(path), "cold,hot"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Row | cold 1.0 mA | cold 4.0 mA | hot 1.0 mA | hot 4.0 mA |"
    assert lines[2] == "| droop | 0.5 | 0.75 | 0.125 | 0.25 |"


def test_missing_figure_garbled_value_and_missing_file_fail(tmp_path, capsys):
    path = write(tmp_path, [
        "droop,cold range_ma=1.0,0.5,LSB,schematic\n",
        "droop,hot range_ma=1.0,0.125,LSB,schematic\n",
        "settling,cold range_ma=1.0,2.5,ns,schematic\n",
    ])
    assert crossings.main([str(path), "cold,hot"]) == 1
    assert "settling at hot range_ma=1.0" in capsys.readouterr().err
    garbled = write(tmp_path, ["droop,cold range_ma=1.0,half,LSB,schematic\n"])
    assert crossings.main([str(garbled), "cold"]) == 1
    assert crossings.main([str(tmp_path / "none.csv"), "cold"]) == 1
