# ---------------------------------------------------------------------------
#  render.py : design file to generated Tcl and SPICE sources
# ---------------------------------------------------------------------------
import functools
from pathlib import Path

import jinja2

from . import bias_cell
from . import design as design_file
from .errors import ImptuneError

ROOT      = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
BENCHES   = ROOT / "benches"
GENERATOR = "imptune render"


class RenderError(ImptuneError):
    pass


@functools.cache
def environment():
    """Every template and deck, named templates/... or benches/..."""
    loader = jinja2.PrefixLoader({
        "templates": jinja2.FileSystemLoader(str(TEMPLATES)),
        "benches":   jinja2.FileSystemLoader(str(BENCHES)),
    })
    return jinja2.Environment(
        loader=loader,
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def template(name, **values):
    try:
        return environment().get_template(name).render(**values)
    except jinja2.TemplateError as error:
        raise RenderError(f"{name}: {error}") from None


def deck(name, **values):
    """A deck under benches/, rendered with the given values."""
    return template(f"benches/{name}", **values)


def render_all(design_path, out_dir, bias_path=bias_cell.DEFAULT):
    """Every template under templates/, keeping the folders."""
    design = design_file.load(design_path)
    bias = bias_cell.load(bias_path)
    out_dir = Path(out_dir)
    texts = {}
    for source in sorted(TEMPLATES.rglob("*.j2")):
        relative = source.relative_to(TEMPLATES)
        texts[out_dir / relative.with_suffix("")] = template(
            f"templates/{relative.as_posix()}",
            design=design, design_path=str(design_path),
            bias=bias, bias_path=str(bias_path), generator=GENERATOR)

    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(texts)
