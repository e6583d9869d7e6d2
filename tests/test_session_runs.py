import tempfile
import threading
import unittest
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

from kabdq.spice import Session, SimulationError


class RepeatedDeckTest(unittest.TestCase):

    def session(self, folder):
        header = Path(folder) / "header.spice"
        header.write_text("* header\n")
        corner = SimpleNamespace(name="tt", vdd=1.2, temp=25.0)
        return Session(folder, corner, header, header)

    def simulator(self, outputs, calls):
        def simulate(name, deck_path, log_path, timeout):
            calls.append(name)
            output = outputs[deck_path.read_text()]
            if isinstance(output, Exception):
                raise output
            log_path.write_text(output)
            return 0, output, 1.0
        return simulate

    def test_same_text_runs_once(self):
        calls = []
        outputs = {"deck one\n": "RESULT pin_up 0.3\nRESULT pin_hold 0.6\n", "deck two\n": "RESULT pin_up 0.4\n"}
        with tempfile.TemporaryDirectory() as folder:
            session = self.session(folder)
            with mock.patch.object(session, "simulate", self.simulator(outputs, calls)):
                first = session.run("io_pin_fixture", "deck one\n", ["pin_up"])
                again = session.run("logic_io_pin", "deck one\n", ["pin_up", "pin_hold"])
                other = session.run("zq_io_pin", "deck two\n", ["pin_up"])
            log = (Path(folder) / "logic_io_pin.log").read_text()
            self.assertEqual((Path(folder) / "logic_io_pin.sp").read_text(), "deck one\n")
        self.assertEqual(calls, ["io_pin_fixture", "zq_io_pin"])
        self.assertEqual(first, {"pin_up": 0.3, "pin_hold": 0.6})
        self.assertEqual(again, first)
        self.assertEqual(other, {"pin_up": 0.4})
        self.assertIn("io_pin_fixture.sp", log)

    def test_repeat_checks_its_own_names(self):
        calls = []
        with tempfile.TemporaryDirectory() as folder:
            session = self.session(folder)
            with mock.patch.object(session, "simulate", self.simulator({"deck\n": "RESULT pin_up 0.3\n"}, calls)):
                session.run("first", "deck\n", ["pin_up"])
                with self.assertRaises(SimulationError):
                    session.run("second", "deck\n", ["pin_odt"])
        self.assertEqual(calls, ["first"])

    def test_failed_run_fails_its_repeat(self):
        calls = []
        outputs = {"deck\n": SimulationError("first: ngspice timed out after 1 s")}
        with tempfile.TemporaryDirectory() as folder:
            session = self.session(folder)
            with mock.patch.object(session, "simulate", self.simulator(outputs, calls)):
                for name in ("first", "second"):
                    with self.assertRaises(SimulationError):
                        session.run(name, "deck\n")
        self.assertEqual(calls, ["first"])

    def test_repeat_waits_for_the_run(self):
        calls = []
        started, release = threading.Event(), threading.Event()

        def simulate(name, deck_path, log_path, timeout):
            calls.append(name)
            started.set()
            release.wait(10)
            return 0, "RESULT done 1\n", 1.0

        found = {}
        with tempfile.TemporaryDirectory() as folder:
            session = self.session(folder)
            with mock.patch.object(session, "simulate", simulate):
                first = threading.Thread(target=lambda: found.update(first=session.run("first", "deck\n", ["done"])))
                first.start()
                started.wait(10)
                second = threading.Thread(target=lambda: found.update(second=session.run("second", "deck\n", ["done"])))
                second.start()
                second.join(0.2)
                self.assertTrue(second.is_alive())
                release.set()
                first.join(10)
                second.join(10)
        self.assertEqual(calls, ["first"])
        self.assertEqual(found, {"first": {"done": 1.0}, "second": {"done": 1.0}})


if __name__ == "__main__":
    unittest.main()
