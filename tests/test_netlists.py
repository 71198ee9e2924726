import importlib.util

from conftest import ROOT


def test_feedback_netlist_is_its_generators_output():
    spec = importlib.util.spec_from_file_location("make_feedback", ROOT / "netlist" / "make_feedback.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (ROOT / "netlist" / "feedback.spice").read_text() == generator.netlist()
