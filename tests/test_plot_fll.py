"""Reading the fallback's traces for the plot."""
import pytest

import plot_fll


def test_trace_reads_back(tmp_path):
    print("plot_fll: read a trace")
    path = tmp_path / "trace.csv"
    path.write_text("# settled_us 5.4400\ntime_us,error_pct\n0.0,1.5\n0.01,-0.25\n")
    settled, rows = plot_fll.read_trace(path)
    assert settled == pytest.approx(5.44)
    assert rows == [(0.0, 1.5), (0.01, -0.25)]


@pytest.mark.parametrize("text", ["time_us,error_pct\n0,1\n", "# settled_us 1\ntime_us,error_pct\n0,x\n",
                                  "# settled_us 1\ntime,error\n0,1\n"])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_fll.read_trace(path)
