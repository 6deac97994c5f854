import pytest

from measure import spread


def write(tmp_path, rows, header="row,where,value,unit,netlist"):
    path = tmp_path / "values.csv"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return str(path)


def test_known_spread_in_both_orders(tmp_path):
    values = [float(n) for n in range(1, 11)]
    for ordered in (values, values[::-1]):
        rows = [f"phase_mismatch,tt sample {70001 + i},{v},degrees,extracted" for i, v in enumerate(ordered)]
        rows.insert(0, "phase,tt,99,degrees,extracted")
        table = spread.samples(write(tmp_path, rows))
        assert list(table) == ["phase_mismatch"]
        median, high, worst = spread.spread(table["phase_mismatch"])
        assert median == pytest.approx(5.5)
        assert high == pytest.approx(9.1)
        assert worst == 10.0


def test_rows_kept_apart(tmp_path):
    rows = ["a,tt sample 1,1,dB,x", "b,tt sample 1,30,dB,x", "a,tt sample 2,3,dB,x", "b,tt sample 2,10,dB,x"]
    table = spread.samples(write(tmp_path, rows))
    assert spread.spread(table["a"])[2] == 3.0
    assert spread.spread(table["b"])[2] == 30.0


def test_garbled_value_fails(tmp_path):
    with pytest.raises(spread.SpreadError):
        spread.samples(write(tmp_path, ["a,tt sample 1,abc,dB,x"]))
    with pytest.raises(spread.SpreadError):
        spread.samples(write(tmp_path, ["a,tt sample 1,nan,dB,x"]))


def test_no_samples_or_columns_fail(tmp_path):
    with pytest.raises(spread.SpreadError):
        spread.samples(write(tmp_path, ["a,tt,1,dB,x"]))
    with pytest.raises(spread.SpreadError):
        spread.samples(write(tmp_path, ["a,1"], header="row,value"))


def test_missing_file_and_short_count_fail(tmp_path):
    assert spread.main([str(tmp_path / "none.csv")]) == 1
    path = write(tmp_path, ["a,tt sample 1,1,dB,x", "a,tt sample 2,2,dB,x"])
    assert spread.main([path, "--count", "3"]) == 1
    assert spread.main([path, "--count", "2"]) == 0
