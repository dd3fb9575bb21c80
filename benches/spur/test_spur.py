#!/usr/bin/env python3
# tests of the spur bench's own routines: python3 benches/spur/test_spur.py

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spur  # noqa: E402

GRID = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]


def fit(drive, cap0=100e-15, cap_bits=None):
    """A ring fit whose bits each remove their capacitance from cap0 (code 127 the fastest)."""
    cap_bits = cap_bits or [-0.5e-15 * 2 ** bit for bit in range(7)]
    return {"ring.vctrl": GRID, "ring.drive": drive, "ring.cap0": cap0, "ring.cap_bits": cap_bits,
            "ring.fit_err_pct": 0.1}


# drive rising by 10 % a 0.1 V step, so the band of capacitance C runs at drive / C
DRIVE = [1.0e-3 * 1.1 ** k for k in range(len(GRID))]


class LockPoint(unittest.TestCase):
    def test_lock_point_and_gain(self):
        ring = fit(DRIVE)
        code = 64
        capacitance = spur.capacitance(ring, code)
        self.assertAlmostEqual(capacitance, 100e-15 - 32e-15)
        target = 1.2e-3 / capacitance
        vctrl, gain = spur.lock_point(ring, code, target)
        # between 0.1 V (1.1 mA) and 0.2 V (1.21 mA)
        self.assertAlmostEqual(vctrl, 0.1 + 0.1 * (1.2 - 1.1) / (1.21 - 1.1), places=9)
        self.assertAlmostEqual(gain, (1.21e-3 - 1.1e-3) / 0.1 / capacitance, delta=1.0)

    def test_unreached(self):
        ring = fit(DRIVE)
        with self.assertRaises(spur.BenchError):
            spur.lock_point(ring, 0, 10 * DRIVE[-1] / spur.capacitance(ring, 0))

    def test_band_search(self):
        # at mid-window the band of code c runs at drive(0.325) / (100 - 0.5 c) fF; pick a target
        # between two bands and check both orders of nearness
        ring = fit(DRIVE)

        def middle(code):
            return spur.fitted(ring, code, spur.MID)

        low, high = middle(80), middle(81)
        self.assertLess(low, high)
        self.assertEqual(spur.band_search(ring, low + 0.2 * (high - low)), 80)
        self.assertEqual(spur.band_search(ring, low + 0.8 * (high - low)), 81)
        self.assertEqual(spur.band_search(ring, middle(127) * 1.5), 127)
        self.assertEqual(spur.band_search(ring, middle(0) * 0.5), 0)

    def test_outside_grid(self):
        with self.assertRaises(spur.BenchError):
            spur.fitted(fit(DRIVE), 0, 0.6)


RING = """* ring
.subckt ring vctrl b0 en out vdd vss
Nn1 s1 s3 tail vss nmos_lvt l=70n nfin=330 $ stage
Nctrl aux vctrl ctrl_en vss nmos_slvt l=40n nfin=198 $ tuning
Nen ctrl_en en vss vss nmos_lvt l=20n nfin=528 $ enable
.ends ring
.subckt other vctrl vdd vss
Nx a vctrl vss vss nmos_lvt l=20n nfin=2
.ends other
"""


class RingInput(unittest.TestCase):
    def test_device(self):
        device, ports = spur.vctrl_device(RING)
        self.assertEqual(device["name"], "Nctrl")
        self.assertEqual((device["d"], device["s"], device["b"]), ("aux", "ctrl_en", "vss"))
        self.assertEqual(device["params"], "l=40n nfin=198")
        self.assertEqual(ports[-2:], ["vdd", "vss"])

    def test_replica_and_probes(self):
        device, ports = spur.vctrl_device(RING)
        lines = spur.replica(device, ports, {"d": 0.13, "s": 0.007, "b": 0.0})
        self.assertEqual(lines[0], "Nring_ctrl ring_d vctrl ring_s 0 nmos_slvt l=40n nfin=198")
        self.assertIn("Vring_d ring_d 0 0.130000", lines)
        self.assertIn("Vring_s ring_s 0 0.007000", lines)
        self.assertEqual(len(lines), 3)
        self.assertEqual(spur.probes(device, ports),
                         ["Bring_d ring_d 0 V=v(xring.aux)", "Bring_s ring_s 0 V=v(xring.ctrl_en)",
                          "Bring_b ring_b 0 V=v(0)"])

    def test_no_device_or_two(self):
        with self.assertRaises(spur.BenchError):
            spur.vctrl_device(RING.replace("Nctrl aux vctrl", "Nctrl aux bias"))
        with self.assertRaises(spur.BenchError):
            spur.vctrl_device(RING.replace("Nen ctrl_en en", "Nen ctrl_en vctrl"))
        with self.assertRaises(spur.BenchError):
            spur.vctrl_device(RING.replace(".subckt ring", ".subckt rung"))

    def test_period_average(self):
        # a triangle from 0 to 1 V over 1 ns averages 0.5 V over whole periods, whatever the samples
        times = [0.0, 0.3e-9, 0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9]
        samples = [0.0, 0.6, 1.0, 0.0, 1.0, 0.0]
        self.assertAlmostEqual(spur.period_average(times, samples, 0.0, 2.0e-9), 0.5)
        self.assertAlmostEqual(spur.period_average(times, samples, 0.0, 0.5e-9), 0.5)


class Drift(unittest.TestCase):
    def test_marks(self):
        marks = spur.marks(3)
        self.assertAlmostEqual(marks[0], spur.FIRST_EDGE + spur.PERIOD - 1e-9)
        self.assertAlmostEqual(marks[2] - marks[1], spur.PERIOD)

    def test_charge_per_cycle(self):
        # vc1 rising 1 uV a cycle on 4.5 pF, vctrl 2 uV a cycle on 0.22 pF
        c1, c2 = 4.5e-12, 0.22e-12
        times = [0.0, 40e-9]
        vc1 = [0.3, 0.3 + 10e-6]
        vctrl = [0.3, 0.3 + 20e-6]
        charge = spur.drift(times, vctrl, vc1, c1, c2, 1, 5)
        self.assertAlmostEqual(charge / (c1 * 1e-6 + c2 * 2e-6), 1.0, places=9)
        falling = spur.drift(times, [0.3, 0.3 - 20e-6], [0.3, 0.3 - 10e-6], c1, c2, 1, 5)
        self.assertAlmostEqual(falling, -charge)
        with self.assertRaises(spur.BenchError):
            spur.drift(times, vctrl, vc1, c1, c2, 3, 3)

    def test_pump_and_step(self):
        # net charge = 40 uA x (delay - 3 ps)
        trials = [(0.0, -120e-18), (4e-12, 40e-18)]
        pump = spur.pump_current(trials)
        self.assertAlmostEqual(pump, 40e-6)
        self.assertAlmostEqual(spur.next_delay(trials, pump), 3e-12)
        self.assertAlmostEqual(spur.next_delay(list(reversed(trials)), pump), 3e-12)
        # a slope of the wrong sign or far from any pump's current fails
        with self.assertRaises(spur.BenchError):
            spur.pump_current([(0.0, 120e-18), (4e-12, -40e-18)])
        with self.assertRaises(spur.BenchError):
            spur.pump_current([(0.0, -1e-15), (4e-12, 1e-15)])
        with self.assertRaises(spur.BenchError):
            spur.pump_current([(4e-12, 0.0), (4e-12, 1e-18)])

    def long_run(self, delay, charge):
        return {"delay": delay, "drift": charge}

    def test_lock_step(self):
        pump = 40e-6
        trials = [(0.0, -120e-18), (4e-12, 40e-18)]
        # no long run yet: Newton from the trial nearer zero
        step = spur.lock_step(trials, [], pump)
        self.assertEqual(step[0], "run")
        self.assertAlmostEqual(step[1], 3e-12)
        # a long run inside the tolerance ends the search
        near = self.long_run(3e-12, 0.5 * pump * spur.LOCK_TOL)
        self.assertEqual(spur.lock_step(trials, [near], pump), ("one", near))
        # a step across zero between two close runs is blended, in either order
        below, above = self.long_run(3.0e-12, -14e-18), self.long_run(3.3e-12, 18e-18)
        self.assertEqual(spur.lock_step(trials, [below, above], pump), ("two", below, above))
        self.assertEqual(spur.lock_step(trials, [above, below], pump), ("two", below, above))
        # a wide bracket is narrowed by false position, kept off its ends
        wide = self.long_run(4.0e-12, 36e-18)
        step = spur.lock_step(trials, [below, wide], pump)
        self.assertEqual(step[0], "run")
        self.assertAlmostEqual(step[1], 3.0e-12 + 0.28 * 1e-12)
        lopsided = self.long_run(4.0e-12, 1e-15)
        self.assertAlmostEqual(spur.lock_step(trials, [below, lopsided], pump)[1], 3.2e-12)
        # after a long run the Newton step goes OVERSHOOT further, to cross zero
        first = self.long_run(3.2e-12, -8e-18)
        step = spur.lock_step(trials + [(3.2e-12, -8e-18)], [first], pump)
        self.assertAlmostEqual(step[1], 3.2e-12 + 0.2e-12 + spur.OVERSHOOT)
        high = self.long_run(3.2e-12, 8e-18)
        step = spur.lock_step(trials + [(3.2e-12, 8e-18)], [high], pump)
        self.assertAlmostEqual(step[1], 3.2e-12 - 0.2e-12 - spur.OVERSHOOT)
        # a short run nearer zero than the long run does not send the search back to the long run
        late = [(0.0, -113e-18), (4e-12, 4.7e-18), (3.84e-12, -5.7e-18)]
        step = spur.lock_step(late, [self.long_run(3.84e-12, -5.7e-18)], pump)
        self.assertAlmostEqual(step[1], 3.84e-12 + 5.7e-18 / pump + spur.OVERSHOOT)
        # a Newton step onto a long run's delay is halved, and the search fails if halving cannot leave it
        step = spur.lock_step(trials + [(3.2e-12, -8e-18)], [first, self.long_run(3.5e-12, -9e-18)], pump)
        self.assertAlmostEqual(step[1], 3.35e-12)
        taken = [first] + [self.long_run(3.2e-12 + 0.3e-12 / 2 ** k, -9e-18) for k in range(5)]
        with self.assertRaises(spur.BenchError):
            spur.lock_step(trials, taken, pump)

    def test_bracket_of_neighbours(self):
        # ff with passives at 1.2 and -40 C: the run of least negative drift is not next to the
        # positive one, and false position between those two came back to the middle run's delay
        pump = 23.8e-6
        trials = [(0.0, -261.5e-18), (4e-12, -166.3e-18)]
        runs = [self.long_run(10.9819e-12, 19.57e-18), self.long_run(10.0601e-12, -3.676e-18),
                self.long_run(10.2445e-12, -5.178e-18)]
        step = spur.lock_step(trials, runs, pump)
        self.assertEqual(step[0], "run")
        share = 5.178 / (5.178 + 19.57)
        self.assertAlmostEqual(step[1], 10.2445e-12 + share * (10.9819e-12 - 10.2445e-12))
        # the narrowest neighbouring pair is blended once it lies within BRACKET, in either order
        above = self.long_run(10.40e-12, 2e-18)
        self.assertEqual(spur.lock_step(trials, runs + [above], pump), ("two", runs[2], above))
        self.assertEqual(spur.lock_step(trials, [above] + runs, pump), ("two", runs[2], above))

    def test_blend(self):
        below, above = self.long_run(3.0e-12, -10e-18), self.long_run(3.3e-12, 30e-18)
        self.assertEqual(spur.blend_weights(below, above), [0.75, 0.25])
        with self.assertRaises(spur.BenchError):
            spur.blend_weights(above, below)
        # two straight waves on different time points: the blend is exact at every point of either
        first = {"time": [0.0, 1e-9, 3e-9, 4e-9], "v(vctrl)": [0.0, 1.0, 1.0, 0.0]}
        second = {"time": [0.0, 2e-9, 4e-9], "v(vctrl)": [0.0, 2.0, 0.0]}
        times, ripple = spur.blend([first, second], [0.75, 0.25], 0.5e-9, 4e-9)
        self.assertEqual(times, [0.5e-9, 1e-9, 2e-9, 3e-9, 4e-9])
        expected = [0.75 * 0.5 + 0.25 * 0.5, 0.75 + 0.25, 0.75 + 0.5, 0.75 + 0.25, 0.0]
        for value, wanted in zip(ripple, expected):
            self.assertAlmostEqual(value, wanted)
        path = Path(tempfile.mkdtemp()) / "blend.txt"
        spur.write_wave(path, times, ripple)
        wave = spur.read_wave(path, ("v(vctrl)",))
        self.assertEqual(wave["time"], times)
        self.assertEqual(wave["v(vctrl)"], ripple)

    def test_repeat(self):
        self.assertAlmostEqual(spur.repeat_pct(20e-6, 21e-6), 5.0)
        self.assertAlmostEqual(spur.repeat_pct(21e-6, 20e-6), 100 / 21)
        with self.assertRaises(spur.BenchError):
            spur.repeat_pct(0.0, 20e-6)


if __name__ == "__main__":
    unittest.main()
