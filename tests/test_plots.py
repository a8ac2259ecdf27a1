import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import plots  # noqa: E402


def write(text):
    f = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    f.write(text)
    f.close()
    return f.name


class Response(unittest.TestCase):
    def test_flat(self):
        h = np.zeros(300)
        h[0] = plots.IMPULSE
        self.assertAlmostEqual(plots.response_db(h, np.array([1234.0]))[0], 0.0, places=9)

    def test_first_order(self):
        # h[n] = 0.5^n per volt: 6.0206 dB at DC, -3.5218 dB at half the clock
        h = plots.IMPULSE * 0.5 ** np.arange(300)
        g = plots.response_db(h, np.array([0.0, plots.FCLK / 2]))
        self.assertAlmostEqual(g[0], 6.0206, places=4)
        self.assertAlmostEqual(g[1], -3.5218, places=4)

    def test_model_file(self):
        path = write("# n vin vout\n0 0.01 0.01\n1 0 0.005\n")
        self.assertEqual(list(plots.read_model(path)), [0.01, 0.005])
        with self.assertRaises(SystemExit):
            plots.read_model(write("0 0.01\n"))
        with self.assertRaises(SystemExit):
            plots.read_model(write("# nothing\n"))


class Step(unittest.TestCase):
    # p2e falls every clock period from 20 ns after T_STEP; OUT - AGND rises 1 mV a period, so the samples
    # 5 ns before the falls read 0, 1, 2 ... mV
    def record(self, n):
        t = np.arange(0, plots.T_STEP + (n + 2) * plots.TCLK, 1e-9)
        k = np.floor((t - plots.T_STEP - 20e-9) / plots.TCLK)
        ph = np.where(((t - plots.T_STEP - 20e-9) % plots.TCLK) < plots.TCLK / 2, 0.0, 3.3)
        ph[t < plots.T_STEP] = 0.0
        out = 1.65 + 1e-3 * np.clip(k + 1, 0, None)
        rows = "\n".join(f"{a:.12e} {b:.9e} 1.65 {c}" for a, b, c in zip(t, out, ph))
        return write("time v(OUT) v(AGND) v(xdut.p2e)\n" + rows + "\n")

    def test_known(self):
        s = plots.step_samples(self.record(6), 5)
        self.assertTrue(np.allclose(s, 1e-3 * np.arange(5), atol=1e-7), s)

    def test_too_few_edges(self):
        with self.assertRaises(SystemExit):
            plots.step_samples(self.record(3), 10)

    def test_garbled(self):
        with self.assertRaises((SystemExit, ValueError)):
            plots.step_samples(write("time v(OUT) v(AGND) v(xdut.p2e)\n0 1 x 2\n"), 1)


if __name__ == "__main__":
    unittest.main()
