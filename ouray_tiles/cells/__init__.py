"""The library's primitive cells, one file each. EXAMPLES maps the name of each
example instance (a cell of the sign-off) to the function that builds its
record: a module's own EXAMPLES where it has one, else its example() under the
module's name."""

import importlib
import pkgutil


def _examples():
    out = {}
    for info in sorted(pkgutil.iter_modules(__path__), key=lambda m: m.name):
        module = importlib.import_module(f"{__name__}.{info.name}")
        found = getattr(module, "EXAMPLES", None)
        if found is None and hasattr(module, "example"):
            found = {info.name: module.example}
        for name, fn in (found or {}).items():
            if name in out:
                raise ValueError(f"two cell modules give an example named {name}")
            out[name] = fn
    return out


EXAMPLES = _examples()
