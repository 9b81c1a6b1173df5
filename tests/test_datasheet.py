"""Unit tests of the datasheet generator (benches/datasheet.py); cases from tests/cases/make_datasheet.py."""

import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests import _path  # noqa: F401
import datasheet
import results

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "datasheet"
sys.path.insert(0, str(HERE / "cases"))
import make_datasheet  # noqa: E402

ARRAY_BENCH = ["array", "replica", "bias", "sg13g2_inv_1"]
CORNERS = {"tt": {"temp": 27}, "ss": {"temp": 125}, "ff": {"temp": -40}}


class LowPass:
    """First-order H(f) = 1 / (1 + j f / fc), with a loop's n and f_ref."""

    def __init__(self, fc, n=16, f_ref=156.25e6):
        self.fc, self.n, self.f_ref = fc, n, f_ref

    def closed_loop(self, f):
        return 1 / (1 + 1j * np.asarray(f, dtype=float) / self.fc)


def flat_through_low_pass(floor_dbc, fc, f_lo, f_hi, f_ref=156.25e6):
    """rms jitter (s) of a flat L through |H|^2 = 1 / (1 + (f/fc)^2): S_phi = 2 L."""
    area = fc * (math.atan(f_hi / fc) - math.atan(f_lo / fc))
    return math.sqrt(2 * 10 ** (floor_dbc / 10) * area) / (2 * math.pi * f_ref)


class Source(unittest.TestCase):
    def test_array_extracted_others_schematic(self):
        words = datasheet.source_of("array.fmin_ghz", {"array": ARRAY_BENCH}, {"array"})
        self.assertEqual(words, "transistors: array extracted, other blocks schematic")

    def test_no_layout_is_schematic(self):
        self.assertEqual(datasheet.source_of("pump.icp_ua_c4", {"pump": ["cp", "lpf"]}, set()),
                         "transistors: schematic")

    def test_every_cell_extracted(self):
        self.assertEqual(datasheet.source_of("ring.errors", {"ring": ["array"]}, {"array"}),
                         "transistors: array extracted")

    def test_kit_cell_counts_as_schematic(self):
        self.assertTrue(datasheet.has_schematic(["array", "sg13g2_inv_1"], {"array"}))
        self.assertFalse(datasheet.has_schematic(["array"], {"array"}))

    def test_model_row(self):
        words = datasheet.source_of("model.jitter_ps", {"model": ARRAY_BENCH}, {"array"})
        self.assertTrue(words.startswith("model (fitted to the benches at that corner"), words)
        self.assertIn("array extracted, other blocks schematic", words)
        self.assertNotIn("transistors:", words)

    def test_model_row_on_schematic(self):
        words = datasheet.source_of("model.jitter_ps", {"model": ARRAY_BENCH}, set())
        self.assertEqual(words, "model (fitted to the benches at that corner; schematic)")

    def test_loop_figures_name_their_run(self):
        cells = {"loop": ARRAY_BENCH}
        lock = datasheet.source_of("loop.freq_err_ppm", cells, {"array"})
        spur = datasheet.source_of("loop.spur_dbc", cells, {"array"})
        self.assertIn("settling run: oscillator and dividers behavioural", lock)
        self.assertIn("array extracted", lock)
        self.assertTrue(spur.startswith("whole top on transistors, held run"), spur)

    def test_bench_not_built(self):
        self.assertEqual(datasheet.source_of("flow.setup_slack_ns", {}, set()),
                         "not built yet: no bench flow")

    def test_layout_key_on_cell_and_library(self):
        with tempfile.TemporaryDirectory() as tmp:
            f = Path(tmp) / "c.toml"
            f.write_text('[library]\ncells = ["a", "b"]\nlayout = "x/{cell}.gds"\n'
                         '[[cell]]\nname = "b"\nlayout = ""\n'
                         '[[cell]]\nname = "c"\nschematic = "c.spice"\n'
                         '[[cell]]\nname = "d"\nnetlist = "d.sp"\n')
            self.assertEqual(datasheet.extracted_cells([f]), {"a", "d"})

    def test_real_configuration(self):
        files = datasheet.config_files(datasheet.ROOT, datasheet.CONFIG)
        cells, ext = datasheet.benches(files), datasheet.extracted_cells(files)
        drawn = any(c.get("layout") for c in datasheet.load(files[0]).get("cell", [])
                    if c["name"] == "array")
        self.assertEqual("array" in ext, drawn)
        words = datasheet.source_of("array.fmin_ghz", cells, ext)
        self.assertEqual("array extracted" in words, drawn, words)
        self.assertTrue(datasheet.source_of("model.bw_mhz", cells, ext).startswith("model ("))


class RowCheck(unittest.TestCase):
    def row(self, status, netlist, worst="1.0"):
        return {"name": "x", "figure": "array.fmin_ghz", "status": status, "worst": worst,
                "values": [("tt", 1.0, netlist)] if netlist else []}

    def test_consistent(self):
        cells = {"array": ARRAY_BENCH}
        datasheet.check_row(self.row("met on the schematic", "schematic"), cells, {"array"})
        datasheet.check_row(self.row("missed", "configured"), {"array": ["array"]}, {"array"})
        datasheet.check_row(self.row("not measured", None, ""), cells, {"array"})

    def test_schematic_status_against_extracted_cells(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.check_row(self.row("met on the schematic", "schematic"),
                                {"array": ["array"]}, {"array"})

    def test_plain_status_against_schematic_cells(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.check_row(self.row("met", "configured"), {"array": ARRAY_BENCH}, {"array"})

    def test_status_against_values(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.check_row(self.row("met on the schematic", None), {"array": ARRAY_BENCH},
                                {"array"})
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.check_row(self.row("not measured", "schematic", ""),
                                {"array": ARRAY_BENCH}, {"array"})


class Where(unittest.TestCase):
    def test_words(self):
        self.assertEqual(datasheet.where_words("ff temp=-40", CORNERS), "ff, -40 °C")
        self.assertEqual(datasheet.where_words("ss temp=125", CORNERS), "ss, 125 °C")
        self.assertEqual(datasheet.where_words("tt", CORNERS), "tt, 27 °C")
        self.assertEqual(datasheet.where_words("ff sample 5", CORNERS),
                         "ff, -40 °C, mismatch sample 5")
        self.assertEqual(datasheet.where_key("ss temp=-40", CORNERS), ("ss", -40))

    def test_unread(self):
        for bad in ("", "nokit temp=3", "tt temp=hot", "tt sample", "tt somewhere"):
            with self.assertRaises(datasheet.DatasheetError, msg=bad):
                datasheet.where_words(bad, CORNERS)


class ReferenceJitter(unittest.TestCase):
    def test_flat_floor_through_low_pass(self):
        for fc in (1e6, 6e6):
            got = datasheet.reference_jitter(LowPass(fc), -150.0)
            want = flat_through_low_pass(-150.0, fc, 10e3, 40e6)
            self.assertAlmostEqual(got / want, 1.0, delta=0.005, msg=f"fc {fc}")

    def test_ten_db_is_sqrt_ten(self):
        a = datasheet.reference_jitter(LowPass(6e6), -150.0)
        b = datasheet.reference_jitter(LowPass(6e6), -140.0)
        self.assertAlmostEqual(b / a, math.sqrt(10), delta=1e-6)

    def test_known_figure(self):
        # -150 dBc/Hz, fc 6 MHz: sqrt(2e-15 * 6e6 * (atan(40/6) - atan(1/600))) / (2 pi 156.25 MHz)
        got = datasheet.reference_jitter(LowPass(6e6), -150.0)
        self.assertAlmostEqual(got * 1e12, 0.1330, delta=0.0006)

    def test_not_a_floor(self):
        for bad in (float("nan"), 3.0):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.reference_jitter(LowPass(6e6), bad)

    def test_lock_loop_from_record(self):
        entry = {"pump_code": 2, "icp_a": {1: 7e-5, 2: 8e-5}, "pfd_gain": 0.97, "r_ohm": 5900.0,
                 "c1_f": 48e-12, "c2_f": 1.6e-12, "kvco_hz_per_v": 0.8e9, "ctrl_delay_s": 6e-9}
        loop = datasheet.lock_loop(entry)
        self.assertEqual((loop.icp, loop.n, loop.delay_s), (8e-5, 16, 6e-9))
        del entry["ctrl_delay_s"]
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.lock_loop(entry)


class Texts(unittest.TestCase):
    def test_port_groups(self):
        got = datasheet.port_groups(["ref", "clk0", "clk1", "clk2", "hold_sel0", "hold_sel1",
                                     "div_rst", "mode0", "vdda"])
        self.assertEqual(got, [("ref", "ref", 1), ("clk0 .. clk2", "clk", 3),
                               ("hold_sel0, hold_sel1", "hold_sel", 2),
                               ("div_rst", "div_rst", 1), ("mode0", "mode", 1),
                               ("vdda", "vdda", 1)])

    def test_pending(self):
        with tempfile.TemporaryDirectory() as tmp:
            p = Path(tmp) / "pending"
            p.write_text("# head\n\n# --- rows not met\ntamsel:spec:jitter   missed: 8 ps\n"
                         "# --- own\nci-time  not met: 81 minutes\n")
            items = datasheet.pending_items(p)
            self.assertEqual(items, [("rows not met", "tamsel:spec:jitter", "missed: 8 ps"),
                                     ("own", "ci-time", "not met: 81 minutes")])
            self.assertEqual(datasheet.pending_name("tamsel:spec:jitter", {"jitter"}),
                             "jitter (specification row)")
            self.assertEqual(datasheet.pending_name("tamsel:spec:vco_x", {"jitter"}),
                             "vco_x (project row)")
            p.write_text("lonely-key\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.pending_items(p)

    def test_supplies(self):
        corners = {"tt": {"vdd": 2.5, "params": {"vdd_logic": 1.2}},
                   "ss": {"vdd": 2.375, "params": {"vdd_logic": 1.14}},
                   "ff": {"vdd": 2.625, "params": {"vdd_logic": 1.26}}}
        got = datasheet.supply_levels(corners)
        self.assertEqual((got["vdda"], got["vddd"]), ("2.5 V ±5 %", "1.2 V ±5 %"))


class Build(unittest.TestCase):
    """The whole generator on a made-up run of the present configuration."""

    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.tmp)

    def build(self, spec, array, **kw):
        return datasheet.build(datasheet.ROOT, spec, array, "a made-up run", **kw)

    def test_whole(self):
        spec, array = make_datasheet.write_run(self.tmp, unrun=("flow",))
        text = self.build(spec, array)
        self.assertTrue(text.startswith("<!-- Generated by benches/datasheet.py"))
        self.assertIn("a made-up run; do not edit", text.splitlines()[0])
        self.assertIn("a made-up run", text.splitlines()[3])
        files = datasheet.config_files(datasheet.ROOT, datasheet.CONFIG)
        for f in files + datasheet.config_files(datasheet.ROOT, datasheet.ARRAY_CONFIG):
            for e in datasheet.load(f).get("spec", []):
                name = e["name"] + (" (stretch)" if e.get("stretch") else "")
                self.assertIn(f"\n| {name} | ", text, e["name"])
        self.assertIn("| flow_setup |", text)
        self.assertRegex(text, r"\| flow_setup \|[^\n]*not measured in this run")
        self.assertRegex(text, r"\| jitter \|[^\n]*\| 8 ps \| ff, -40 °C \| missed \| model \(")
        self.assertNotIn("on the schematic |", text)
        for p, _, _ in datasheet.PLOTS:
            self.assertIn(f"](plots/{p})", text)

    def test_reference_at_the_jitter_rows_worst_run(self):
        spec, array = make_datasheet.write_run(self.tmp)
        text = self.build(spec, array, floor_dbc=-140.0)
        runs = datasheet.model_runs(spec)
        want = {k: 1e12 * datasheet.reference_jitter(datasheet.lock_loop(e), -140.0)
                for k, (e, _) in runs.items()}
        worst = want[make_datasheet.JITTER_WORST]
        self.assertGreater(len({f"{v:.3g}" for v in want.values()}), 1)
        self.assertIn(f"| reference, assumed floor | {worst:.3g} ps |", text)
        self.assertIn(f"{math.hypot(make_datasheet.JITTER_PS, worst):.4g} ps", text)
        self.assertIn("-140 dBc/Hz", text)

    def test_table_missing(self):
        spec, array = make_datasheet.write_run(self.tmp)
        (spec / "table.md").unlink()
        with self.assertRaises(results.ResultsError):
            self.build(spec, array)

    def test_values_missing(self):
        spec, array = make_datasheet.write_run(self.tmp)
        (spec / "values.csv").unlink()
        with self.assertRaises(datasheet.DatasheetError):
            self.build(spec, array)

    def test_row_absent(self):
        spec, array = make_datasheet.write_run(self.tmp, drop={"band_step", "vco_interp_err"})
        with self.assertRaisesRegex(datasheet.DatasheetError, "band_step, vco_interp_err"):
            self.build(spec, array)

    def test_array_row_absent(self):
        spec, array = make_datasheet.write_run(self.tmp, drop={"array_order"})
        with self.assertRaises((datasheet.DatasheetError, results.ResultsError)):
            self.build(spec, array)

    def test_sim_table_of_one_bench(self):
        _, array = make_datasheet.write_run(self.tmp)
        with self.assertRaisesRegex(datasheet.DatasheetError, "lacks the rows range_low"):
            self.build(CASES / "sim_logic", array)

    def test_garbled_table(self):
        _, array = make_datasheet.write_run(self.tmp)
        with self.assertRaises(results.ResultsError):
            self.build(CASES / "garbled", array)

    def test_plot_missing(self):
        spec, array = make_datasheet.write_run(self.tmp)
        plots = self.tmp / "plots"
        shutil.copytree(datasheet.ROOT / "doc" / "plots", plots)
        (plots / "step_response.png").unlink()
        with self.assertRaisesRegex(datasheet.DatasheetError, "step_response.png"):
            self.build(spec, array, plots_dir=plots)

    def test_jitter_measured_without_model_record(self):
        spec, array = make_datasheet.write_run(self.tmp)
        shutil.rmtree(spec / "model" / "ff_temp=-40")
        with self.assertRaisesRegex(datasheet.DatasheetError, "model_params.json"):
            self.build(spec, array)

    def test_script_writes_nothing_on_failure(self):
        spec, array = make_datasheet.write_run(self.tmp, drop={"power"})
        out = self.tmp / "datasheet.md"
        run = subprocess.run([sys.executable, str(datasheet.ROOT / "benches" / "datasheet.py"),
                              "--run", "x", "--spec", str(spec), "--array-spec", str(array),
                              "--out", str(out)], capture_output=True, text=True)
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertIn("power", run.stderr)
        self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
