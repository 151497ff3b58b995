import importlib.util
import pathlib


def load(name):
    """A bench script of benches/ as a module, without running its main."""
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
