"""Unit tests of the ngspice runner and raw-file reader (benches/spice.py)."""

import struct
import tempfile
import threading
import time
import unittest
from pathlib import Path

from tests import _path  # noqa: F401
import spice


def raw_bytes(npoints=3, nvars=2, cut=0):
    head = ("Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {nvars}\nNo. Points: {npoints}\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n").encode()
    body = b"".join(struct.pack("<dd", k * 1e-9, 0.5 * k) for k in range(npoints))
    blob = head + body
    return blob[:len(blob) - cut] if cut else blob


class RawReader(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.path = Path(self.dir.name) / "x.raw"

    def tearDown(self):
        self.dir.cleanup()

    def test_reads_a_whole_file(self):
        self.path.write_bytes(raw_bytes())
        plot = spice.read_raw(self.path)[0]
        self.assertEqual(list(plot["v(out)"]), [0.0, 0.5, 1.0])
        self.assertEqual(len(plot), 3)

    def test_truncated_file_is_an_error(self):
        self.path.write_bytes(raw_bytes(cut=5))
        with self.assertRaises(spice.SpiceError):
            spice.read_raw(self.path)

    def test_empty_and_missing_files_are_errors(self):
        self.path.write_bytes(b"")
        with self.assertRaises(spice.SpiceError):
            spice.read_raw(self.path)
        with self.assertRaises(spice.SpiceError):
            spice.read_raw(Path(self.dir.name) / "none.raw")

    def test_header_only_is_an_error(self):
        self.path.write_bytes(raw_bytes()[:60])
        with self.assertRaises(spice.SpiceError):
            spice.read_raw(self.path)

    def test_unknown_vector_is_an_error(self):
        self.path.write_bytes(raw_bytes())
        plot = spice.read_raw(self.path)[0]
        with self.assertRaises(spice.SpiceError):
            plot["v(nowhere)"]


class StopTime(unittest.TestCase):
    def test_numbers_with_suffixes(self):
        self.assertAlmostEqual(spice._number("8p"), 8e-12)
        self.assertAlmostEqual(spice._number("1.5u"), 1.5e-6)
        self.assertAlmostEqual(spice._number("3.08824e-07"), 3.08824e-7)
        self.assertAlmostEqual(spice._number("2meg"), 2e6)
        with self.assertRaises(spice.SpiceError):
            spice._number("fast")

    def test_short_transient_is_an_error(self):
        d = tempfile.TemporaryDirectory()
        path = Path(d.name) / "x.raw"
        path.write_bytes(raw_bytes(npoints=3))          # time runs to 2 ns
        plots = spice.read_raw(path)
        with self.assertRaises(spice.SpiceError):
            spice._check_tstop("* t\n.tran 1n 5n\n.end\n", plots, "x.sp")
        spice._check_tstop("* t\n.tran 1n 2n\n.end\n", plots, "x.sp")
        d.cleanup()


class LogScan(unittest.TestCase):
    def test_errors_are_found(self):
        log = "Circuit: x\nError: unknown subckt: xq c b e npn\nNo. of Data Rows : 0\n"
        self.assertTrue(spice.fatal_lines(log))
        self.assertTrue(spice.fatal_lines("doAnalyses: TRAN:  Timestep too small; trouble"))

    def test_probe_of_no_device_is_an_error(self):
        log = ("Warning: singular matrix:  check node x.a\n"
               "Warning: unrecognized variable - @n.xarr.xb00.xmf1.nsg13_hv_nmos[ids]\n")
        self.assertEqual(len(spice.fatal_lines(log)), 1)

    def test_clean_log_passes(self):
        log = ("Note: Compatibility modes selected: hs a\nWarning: m=xx on .subckt line\n"
               "No. of Data Rows : 1001\n")
        self.assertEqual(spice.fatal_lines(log), [])


class Runner(unittest.TestCase):
    """Runs ngspice itself: a failing deck must raise, a good one must give its data."""

    def test_good_deck_runs(self):
        with tempfile.TemporaryDirectory() as d:
            deck = ("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.dc v1 0 2 1\n.end\n")
            plots, _ = spice.run(deck, "ok", folder=d)
            self.assertAlmostEqual(plots[0]["v(b)"][-1], 1.0)

    def test_bad_deck_raises(self):
        with tempfile.TemporaryDirectory() as d:
            deck = "* bad\nx1 a 0 nosuchcell\nv1 a 0 1\n.op\n.end\n"
            with self.assertRaises(spice.SpiceError):
                spice.run(deck, "bad", folder=d)

    def test_spiceinit_whole_while_rewritten(self):
        # one thread rewrites the start-up file while others read it: never a part of it
        with tempfile.TemporaryDirectory() as d:
            spice.write_spiceinit(d)
            whole = (Path(d) / ".spiceinit").read_text()
            stop = threading.Event()

            def rewrite():
                while not stop.is_set():
                    (Path(d) / ".spiceinit").unlink()
                    spice.write_spiceinit(d)

            seen = set()
            th = threading.Thread(target=rewrite)
            th.start()
            try:
                for _ in range(2000):
                    try:
                        seen.add((Path(d) / ".spiceinit").read_text())
                    except FileNotFoundError:
                        pass
            finally:
                stop.set()
                th.join()
            self.assertEqual(seen - {whole}, set())

    def test_stopped_run_raises(self):
        # a long run in a thread, stopped: it raises, and no later run starts
        deck = ("* long\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n"
                ".tran 1p 100u 0 1p\n.end\n")
        got = {}

        def long_run(folder):
            try:
                spice.run(deck, "long", folder=folder)
            except spice.SpiceError as err:
                got["error"] = err

        try:
            with tempfile.TemporaryDirectory() as d:
                th = threading.Thread(target=long_run, args=(d,))
                th.start()
                for _ in range(100):
                    if spice.RUNNING:
                        break
                    time.sleep(0.05)
                spice.stop_all()
                th.join(30)
                self.assertFalse(th.is_alive())
                self.assertIn("error", got)
                with self.assertRaises(spice.SpiceError):
                    spice.run("* ok\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", "after", folder=d)
        finally:
            spice._STOPPED.clear()

    def test_one_name_twice_at_once_raises(self):
        # the second run of a name still running fails before it writes a file
        with tempfile.TemporaryDirectory() as d:
            key = (str(Path(d).resolve()), "twice")
            spice._NAMES.add(key)
            try:
                with self.assertRaisesRegex(spice.SpiceError, "running"):
                    spice.run("* ok\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", "twice", folder=d)
                self.assertFalse((Path(d) / "twice.sp").exists())
            finally:
                spice._NAMES.discard(key)
            plots, _ = spice.run("* ok\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", "twice", folder=d)
            self.assertEqual(spice._NAMES, set())


if __name__ == "__main__":
    unittest.main()


class Subckts(unittest.TestCase):
    NET = (".SUBCKT Buf in out\n+ vdd vss w=1u ; a parameter is no port\n"
           "* a comment line\nx1 out in vss vss sg13_lv_nmos w=1u ; sized\n.ends Buf\n"
           ".subckt top a b vdd vss\nxb a b vdd vss buf\n.ends\n")

    def test_ports_and_devices(self):
        cells = spice.subckts(self.NET)
        self.assertEqual(sorted(cells), ["buf", "top"])
        self.assertEqual(cells["buf"][0], ["in", "out", "vdd", "vss"])
        self.assertEqual(cells["buf"][1], ["x1 out in vss vss sg13_lv_nmos w=1u"])

    def test_missing_cells_named(self):
        self.assertEqual(spice.missing_cells(self.NET, ("Buf", "top", "abuf")), ["abuf"])
        self.assertEqual(spice.missing_cells("", ("buf",)), ["buf"])


class ArrayExtracted(unittest.TestCase):
    SCHEMATIC = (".subckt array ph0 ph15 vbp vbn0 vdda vss\n"
                 "xb00 l02n l02p l41n l41p l00p l00n ph0 ph15 vbp vbn0 vdda vss abuf\n.ends\n")
    FLAT = (".subckt array ph0 ph15 vbp vbn0 vdda vss\n"
            "Xb00_xq1 l00n l02n xb00_e vss npn13G2 Nx=1\n"
            "X0 xb00_e vbn0 xb00_et vss sg13_hv_nmos w=4u l=1u\n.ends\n")

    def test_schematic_and_flat(self):
        self.assertFalse(spice.array_extracted(self.SCHEMATIC))
        self.assertTrue(spice.array_extracted(self.FLAT))

    def test_no_array_is_an_error(self):
        with self.assertRaises(spice.SpiceError):
            spice.array_extracted(".subckt abuf a b\n.ends\n")
