from maris import results


def test_table_from_a_run_folder(tmp_path, capsys):
    spec = tmp_path / "spec"
    run = spec / "hc" / "tt"
    run.mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "thd,tt,-59.5,dBc,schematic\n"
        "thd_mismatch,tt,-58.0,dBc,schematic\n"
        "thd_mismatch,tt,-60.0,dBc,schematic\n")
    (run / "run.sp").write_text("deck\n")
    (run / "run.log").write_text(
        "Total iterations = 9000\nTransient iterations = 8990\n"
        "Transient timepoints = 4000\nAccepted timepoints = 3000\nRejected timepoints = 1000\n"
        "Total analysis time (seconds) = 90.5\n")
    for sample in (1, 2):
        folder = spec / "hc" / f"tt_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text(
            f"Transient iterations = {100 * sample}\nTransient timepoints = {10 * sample}\n"
            f"Rejected timepoints = {sample}\nTotal analysis time (seconds) = {sample}.0\n")
    broken = spec / "ring" / "tt"
    broken.mkdir(parents=True)
    (broken / "run.log").write_text("timestep too small\n")

    assert results.main(["results", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| thd | tt | -59.5 | dBc | schematic |" in out
    assert "| thd_mismatch | tt | -60 to -58 | dBc | schematic |" in out
    assert "| hc | tt | 1 | 90 | 4000 | 1000 | 8990 |" in out
    assert "| hc | tt (mismatch) | 2 | 3 | 30 | 3 | 300 |" in out
    assert "| ring | tt | 1 | no usage in 1 logs |" in out


def test_missing_values_fail(tmp_path, capsys):
    assert results.main(["results", str(tmp_path)]) == 1
    assert "no " in capsys.readouterr().err
