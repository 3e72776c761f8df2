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


# run cost sums

USAGE_LOG = ("Transient iterations = {iterations}\nTransient timepoints = {timepoints}\n"
             "Rejected timepoints = 7\nTotal analysis time (seconds) = {seconds}\n")


def run_folder(tmp_path, bench, run, text, name="run.log", prefix=None):
    folder = (tmp_path / prefix if prefix else tmp_path) / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def cost_folder(tmp_path):
    run_folder(tmp_path, "chip", "tt", USAGE_LOG.format(iterations=750632, timepoints=232667, seconds=1051))
    run_folder(tmp_path, "chip", "ss_cold", USAGE_LOG.format(iterations=809420, timepoints=250569, seconds=1120))
    run_folder(tmp_path, "hc", "tt_sample_1", USAGE_LOG.format(iterations=36000, timepoints=13000, seconds=40))
    run_folder(tmp_path, "hc", "tt_sample_2", USAGE_LOG.format(iterations=37000, timepoints=13100, seconds=41))
    run_folder(tmp_path, "model", "tt",
               "lowpass: seconds 0.645296, timepoints 2530, rejected 5, iterations 5495\n"
               "counter: seconds 27.6605, timepoints 6538, rejected 913, iterations 18797\n"
               "hc: seconds 30.2002, timepoints 13274, rejected 1271, iterations 36931\n"
               "cpu_s = 55.4\nmodel_thd_dbc = -62.4021\n", name="command.log")
    return tmp_path


def test_iterations_summed_by_bench(tmp_path):
    sums = results.iteration_sums(results.run_costs(cost_folder(tmp_path)))
    assert sums["chip"] == {"iterations": 1560052, "runs": 2, "without_usage": 0}
    assert sums["hc"]["iterations"] == 73000
    assert sums["model/counter"]["iterations"] == 18797
    assert sums["model/hc"]["iterations"] == 36931
    assert sums["model/lowpass"]["iterations"] == 5495
    assert "model" not in sums


def test_total_printed_at_the_end(tmp_path, capsys):
    results.print_costs(cost_folder(tmp_path))
    out = capsys.readouterr().out
    assert "| chip | ss_cold | 1 | 1120 | 250569 | 7 | 809420 |" in out
    assert "| hc | tt (mismatch) | 2 | 81 | 26100 | 14 | 73000 |" in out
    assert "| model/counter | tt | 1 | 28 | 6538 | 913 | 18797 |" in out
    assert "| chip | 1560052 |" in out
    assert out.strip().splitlines()[-1] == f"total Newton iterations: {1560052 + 73000 + 5495 + 18797 + 36931}"


def test_runs_without_usage_never_count_as_zero(tmp_path, capsys):
    folder = cost_folder(tmp_path)
    run_folder(folder, "chip", "ff_hot", "doAnalyses: TRAN:  Timestep too small\n")
    run_folder(folder, "logic", "tt", "failures = 0\nreset_unknowns = 0\n", name="command.log")
    sums = results.iteration_sums(results.run_costs(folder))
    assert sums["chip"] == {"iterations": 1560052, "runs": 3, "without_usage": 1}
    assert sums["logic"] == {"iterations": 0, "runs": 1, "without_usage": 1}
    results.print_costs(folder)
    out = capsys.readouterr().out
    assert "| chip | ff_hot | 1 | no usage in 1 logs | | | |" in out
    assert "| chip | 1560052, and no usage in 1 of 3 logs |" in out
    assert "| logic | no usage in its 1 logs |" in out
    assert "| logic | 0 |" not in out
    assert out.strip().splitlines()[-1].endswith("no usage in runs of chip, logic")


def test_usage_of_two_transients_adds_up(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(USAGE_LOG.format(iterations=21336, timepoints=5425, seconds=30)
                   + "reset\n" + USAGE_LOG.format(iterations=29408, timepoints=7404, seconds=54))
    usage = results.run_usage(log)
    assert usage["iterations"] == 50744
    assert usage["timepoints"] == 12829
    assert usage["seconds"] == 84


def test_usage_lines_of_a_cut_log_are_none(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient iterations = 100\nTransient timepoints = 10\n")
    assert results.run_usage(log) is None


def test_fault_copies_are_labelled(tmp_path):
    run_folder(tmp_path, "hc", "tt", USAGE_LOG.format(iterations=36632, timepoints=13274, seconds=44),
               prefix="faults/dff_pullup_narrow")
    sums = results.iteration_sums(results.run_costs(tmp_path))
    assert sums == {"faults/dff_pullup_narrow:hc": {"iterations": 36632, "runs": 1, "without_usage": 0}}


def test_no_run_logs_is_said(tmp_path, capsys):
    results.print_costs(tmp_path)
    assert capsys.readouterr().out.strip().splitlines()[-1] == "total Newton iterations: no run logs"


def test_build_follows_the_environment():
    assert results.ngspice_build({"FARM_NGSPICE": "1"}) == "faster session build"
    assert results.ngspice_build({"FARM_NGSPICE": "0"}) == "stock build"
    assert results.ngspice_build({}) == "stock build"


# record of one run

def test_record_names_commit_command_and_figures(tmp_path):
    run_folder(tmp_path, "chip_early_reset", "tt",
               "ngspice output\ntrim_code = 21\n"
               + USAGE_LOG.format(iterations=700000, timepoints=220000, seconds=990))
    (tmp_path / "spec" / "chip_early_reset" / "tt" / "post.log").write_text("reset_margin_us = -0.4700\n")
    output = tmp_path / "record.txt"
    assert results.main(["results", "record", str(tmp_path), "chip_early_reset", str(output),
                         "--commit", "c9cb3ab", "--command", "make early-reset"]) == 0
    text = output.read_text()
    assert text.startswith("chip_early_reset: figures and run cost, from commit c9cb3ab by `make early-reset`")
    assert "reset_margin_us = -0.4700" in text
    assert "trim_code = 21" in text
    assert "700000 Newton iterations" in text


def test_record_without_a_run_or_figures_fails(tmp_path):
    output = tmp_path / "record.txt"
    arguments = ["results", "record", str(tmp_path), "chip_early_reset", str(output),
                 "--commit", "c9cb3ab", "--command", "make early-reset"]
    assert results.main(arguments) == 1
    run_folder(tmp_path, "chip_early_reset", "tt", "doAnalyses: TRAN:  Timestep too small\n")
    assert results.main(arguments) == 1
    assert not output.exists()


def test_other_configurations_join_the_total(tmp_path, capsys):
    maris = cost_folder(tmp_path / "maris")
    drivers = tmp_path / "drivers"
    run_folder(drivers, "drivers", "tt", USAGE_LOG.format(iterations=1200, timepoints=600, seconds=1))
    results.print_costs(maris, [str(drivers)])
    out = capsys.readouterr().out
    assert "| drivers:drivers | tt | 1 | 1 | 600 | 7 | 1200 |" in out
    total = 1560052 + 73000 + 5495 + 18797 + 36931 + 1200
    assert out.strip().splitlines()[-1] == f"total Newton iterations: {total}"
