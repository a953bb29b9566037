import pytest

from zebra import cost


def ledger(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / cost.LEDGER).write_text(text)


def test_sums_by_bench_and_corner(tmp_path):
    ledger(tmp_path, "loop", "ss", "600.00\t/x/loop/ss/loop/settle.sp\n1200.00\t/x/loop/ss/loop/loop.sp\n")
    ledger(tmp_path, "vco", "tt_temp_-40", "30.00\t/x/vco/tune.sp\n")
    lines = cost.report(cost.costs(tmp_path), top=2)
    assert any(line.split()[:3] == ["loop", "ss", "30.0"] for line in lines)
    assert any(line.split()[:3] == ["vco", "tt_temp_-40", "0.5"] for line in lines)
    assert any(line.split()[:2] == ["all", "30.5"] for line in lines)
    # the costliest first, two of them
    listed = lines[lines.index("the 2 costliest runs (minutes):") + 1:]
    assert [line.split()[0] for line in listed] == ["20.0", "10.0"]
    assert "loop.sp" in listed[0] and "settle.sp" in listed[1]


def test_costliest_first_in_either_order(tmp_path):
    ledger(tmp_path, "pump", "tt", "1.00\t/a.sp\n90.00\t/b.sp\n")
    first = cost.report(cost.costs(tmp_path), top=1)[-1]
    assert first.split()[0] == "1.5" and first.endswith("b.sp")


@pytest.mark.parametrize("text", ["12.5 /a.sp\n", "x\t/a.sp\n", "-3\t/a.sp\n", "nan\t/a.sp\n", "4.0\t\n"])
def test_garbled_line_fails(tmp_path, text):
    ledger(tmp_path, "pump", "tt", text)
    with pytest.raises(cost.CostError):
        cost.costs(tmp_path)


def test_missing_folder_or_ledger_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.costs(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(cost.CostError):
        cost.costs(tmp_path)
