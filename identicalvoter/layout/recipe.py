# ------------------------------------------------------------------
# recipe.py    cell recipes beside the schematics
# ------------------------------------------------------------------

import importlib.util


class RecipeError(Exception):
    pass


def load_recipe(path):
    spec = importlib.util.spec_from_file_location(path.stem.replace(".", "_"), path)
    if spec is None or not path.exists():
        raise RecipeError(f"no recipe {path}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not isinstance(getattr(module, "DIRECTIONS", None), dict):
        raise RecipeError(f"{path}: recipe has no DIRECTIONS table")
    return module
