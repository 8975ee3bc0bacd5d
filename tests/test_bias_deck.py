import importlib.util
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def test_committed_bias_deck_is_the_generator_output():
    spec = importlib.util.spec_from_file_location("bias_deck", BENCHES / "bias_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (BENCHES / "bias.sp").read_text() == module.deck()
