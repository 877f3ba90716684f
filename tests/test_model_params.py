"""Tests of the model's parameter extraction."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_params  # noqa: E402
from model_params import ParameterError  # noqa: E402


def block_figures(step_ps=40.0, offset_ps=300.0, sae_q_ps=(250.0, 310.0), slope_mv_ns=2000.0,
                  wordline_ps=500.0, lag_ps=60.0, current_ua=50.0, skew_mv=180.0, qcrit_fc=45.0):
    """Figures of the five decks for a circuit with known parameters."""
    sae = {}
    for code in range(16):
        sae[f"clk_dly_ps_{code}"] = offset_ps + step_ps * code
        sae[f"dly_sae_ps_{code}"] = 200.0
        if code > 0:
            sae[f"sae_q_ps_{code}"] = sae_q_ps[code % 2]
    wordline = {"wordline_ps": wordline_ps}
    for level in model_params.LEVELS_MV:
        wordline[f"bitline_ps_{level}"] = wordline_ps + level / slope_mv_ns * 1000
        wordline[f"sense_ps_{level}"] = wordline_ps + lag_ps + level / slope_mv_ns * 1000
    figures = []
    for deck in (sae, wordline, {"cell_current_ua": current_ua}, {"skew_mv": skew_mv}, {"qcrit_fc": qcrit_fc}):
        text = "\n".join(f"{name} = {value}" for name, value in deck.items())
        figures.append(model_params.read_figures(text))
    return tuple(figures)


class ReadFigures(unittest.TestCase):
    def test_reads_names_and_values(self):
        text = "Circuit: deck\nwordline_ps = 5.3e+02\nskew_mv=181.5\nnot a figure\n"
        self.assertEqual(model_params.read_figures(text), {"wordline_ps": 530.0, "skew_mv": 181.5})

    def test_garbled_value_fails(self):
        with self.assertRaises(ParameterError):
            model_params.read_figures("skew_mv = 1.8e+0x2\n")

    def test_name_printed_twice_with_two_values_fails_when_read(self):
        figures = model_params.read_figures("code = 9\ncode = 10\nskew_mv = 150\n")
        self.assertEqual(figures["skew_mv"], 150.0)
        with self.assertRaises(ParameterError):
            figures["code"]


class DelayLine(unittest.TestCase):
    def test_known_line(self):
        offset, step = model_params.delay_line([300.0 + 40.0 * code for code in range(16)])
        self.assertAlmostEqual(offset, 0.300, places=9)
        self.assertAlmostEqual(step, 0.040, places=9)

    def test_missing_code_fails(self):
        with self.assertRaises(ParameterError):
            model_params.delay_line([300.0 + 40.0 * code for code in range(15)])

    def test_reversed_line_fails(self):
        with self.assertRaises(ParameterError):
            model_params.delay_line([900.0 - 40.0 * code for code in range(16)])


class Parameters(unittest.TestCase):
    def test_known_circuit(self):
        values = model_params.parameters(*block_figures())
        self.assertAlmostEqual(values["delay_offset_ns"], 0.300, places=6)
        self.assertAlmostEqual(values["delay_step_ns"], 0.040, places=6)
        self.assertAlmostEqual(values["wordline_ns"], 0.500, places=6)
        self.assertAlmostEqual(values["dly_sae_ns"], 0.200, places=6)
        self.assertAlmostEqual(values["sense_lag_ns"], 0.060, places=6)
        # 50 uA at 2 mV/ps is 25 fF
        self.assertAlmostEqual(values["bitline_ff"], 25.0, places=6)
        self.assertEqual(values["skew_mv"], 180.0)
        self.assertEqual(values["qcrit_fc"], 45.0)

    def test_slower_output_edge_in_either_order(self):
        for edges in ((250.0, 310.0), (310.0, 250.0)):
            values = model_params.parameters(*block_figures(sae_q_ps=edges))
            self.assertAlmostEqual(values["sae_q_ns"], 0.310, places=6)

    def test_lag_found_between_levels(self):
        # a skew between timed levels interpolates the sense-node time
        values = model_params.parameters(*block_figures(skew_mv=175.0, lag_ps=80.0))
        self.assertAlmostEqual(values["sense_lag_ns"], 0.080, places=6)

    def test_skew_outside_the_timed_levels_fails(self):
        with self.assertRaises(ParameterError):
            model_params.parameters(*block_figures(skew_mv=450.0))

    def test_wrong_way_skew_fails(self):
        with self.assertRaises(ParameterError):
            model_params.parameters(*block_figures(skew_mv=-150.0))

    def test_stale_level_fails(self):
        # a failed meas that kept the previous level's time
        sae, wordline, cell, skew, qcrit = block_figures()
        wordline["sense_ps_250"] = wordline["sense_ps_200"]
        with self.assertRaises(ParameterError):
            model_params.parameters(sae, wordline, cell, skew, qcrit)

    def test_missing_figure_fails(self):
        sae, wordline, cell, skew, qcrit = block_figures()
        del wordline["sense_ps_200"]
        with self.assertRaises(ParameterError):
            model_params.parameters(sae, wordline, cell, skew, qcrit)
        with self.assertRaises(ParameterError):
            model_params.parameters(*block_figures()[:4], {})


if __name__ == "__main__":
    unittest.main()
