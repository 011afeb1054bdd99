# ============================================================================
# test_ngspice.py  Refusal of damaged ngspice logs and data files
# ============================================================================
import pytest

from botquil.ngspice import END_MARK, SimulationError, figures, table

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_figures_of_a_whole_log():
    text = (CASES / "loop_blocks_typical.log").read_text()
    found = figures(text, ["i_dac", "g", "k_dac"])
    assert found["i_dac"] == pytest.approx(126.208e-6, rel=1e-4)
    assert found["g"] == pytest.approx(5.13025e-6, rel=1e-4)


def test_truncated_log_fails():
    text = (CASES / "loop_blocks_typical.log").read_text()
    cut = text[: text.index("g = ")]
    with pytest.raises(SimulationError, match="end mark"):
        figures(cut, ["i_dac", "g"])


def test_garbled_figure_fails():
    text = (CASES / "loop_blocks_typical.log").read_text().replace("g = 5.13025E-06", "g = 5.13O25E-06")
    with pytest.raises(SimulationError, match="unreadable"):
        figures(text, ["g"])


def test_missing_figure_fails():
    text = (CASES / "loop_blocks_typical.log").read_text()
    with pytest.raises(SimulationError, match="missing"):
        figures(text, ["g", "scint_rho"])


def test_simulator_error_fails():
    text = "doing analysis\nError: timestep too small; time = 1e-3\n" + END_MARK + "\n"
    with pytest.raises(SimulationError, match="ngspice reported"):
        figures(text, [])


def test_transient_operating_point_fails():
    text = ("Warning: source stepping failed\nNote: Transient op started\n"
            "Note: Transient op finished successfully\ng = 1.0\n" + END_MARK + "\n")
    with pytest.raises(SimulationError, match="Transient op"):
        figures(text, ["g"])


def write(tmp_path, lines):
    path = tmp_path / "channel.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_reads_columns(tmp_path):
    path = write(tmp_path, ["time i(vmeb) v(x)", "0 0 1", "1e-3 2e-6 1.5", "2e-3 0 2"])
    data = table(path, ["i(vmeb)", "v(x)"], 2e-3)
    assert list(data["v(x)"]) == [1.0, 1.5, 2.0]
    assert list(data["time"]) == [0.0, 1e-3, 2e-3]


def test_table_cut_short_fails(tmp_path):
    path = write(tmp_path, ["time i(vmeb)", "0 0", "1e-3 2e-6", "2e-3 0"])
    with pytest.raises(SimulationError, match="before"):
        table(path, ["i(vmeb)"], 8e-3)


def test_table_garbled_row_fails(tmp_path):
    path = write(tmp_path, ["time i(vmeb)", "0 0", "1e-3 2e-6?", "2e-3 0"])
    with pytest.raises(SimulationError, match="not numeric"):
        table(path, ["i(vmeb)"], 2e-3)


def test_table_short_row_fails(tmp_path):
    path = write(tmp_path, ["time i(vmeb)", "0 0", "1e-3", "2e-3 0"])
    with pytest.raises(SimulationError, match="columns"):
        table(path, ["i(vmeb)"], 2e-3)


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        table(tmp_path / "none.txt", ["i(vmeb)"], 1e-3)



def test_table_repeated_time_fails(tmp_path):
    path = write(tmp_path, ["time v(x)", "0 1", "1e-3 1.5", "1e-3 1.7", "2e-3 2"])
    with pytest.raises(SimulationError, match="does not increase"):
        table(path, ["v(x)"], 2e-3)


def test_table_time_backwards_fails(tmp_path):
    path = write(tmp_path, ["time v(x)", "0 1", "1.5e-3 1.5", "1e-3 1.7", "2e-3 2"])
    with pytest.raises(SimulationError, match="does not increase"):
        table(path, ["v(x)"], 2e-3)
