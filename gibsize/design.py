"""Python files of a design (designs/NAME/model.py, layout.py), loaded by path."""

import importlib.util
from pathlib import Path


def load_module(path, name, what):
    """The module of PATH; ValueError naming WHAT when it is missing or does not import."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: {what} is missing")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as err:  # any error in the design's file: nothing can use it
        raise ValueError(f"{path}: {what} does not load: {type(err).__name__}: {err}") from err
    return module
