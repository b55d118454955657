import numpy as np

from model import zardi_model

# Level grid in eighths of full scale, 0 to 11.2, which is 0 to 42 mV DC-equivalent.
LEVEL_STEP = 0.005
LEVEL_TOP = 11.2


def held_curve(parameters, step=LEVEL_STEP, top=LEVEL_TOP):
    levels = np.arange(0.0, top + step / 2, step)
    return levels, zardi_model.window_held(parameters, levels)


def code_edges_mv(parameters, levels=None, held_v=None):
    """DC-equivalent input (mV) of each code edge k-1 -> k, k = 1..255, nan where out of range."""
    if levels is None:
        levels, held_v = held_curve(parameters)
    if np.any(np.diff(held_v) <= 0):
        raise ValueError("the held voltage does not rise with the input, so the transfer cannot be inverted")
    edges_v = zardi_model.code_edges(parameters)
    inside = (edges_v >= held_v[0]) & (edges_v <= held_v[-1])
    edges_level = np.interp(edges_v, held_v, levels)
    return np.where(inside, zardi_model.dc_equivalent_v(edges_level) * 1e3, np.nan)


def summary(parameters):
    """Figures of the whole transfer: gain, offset, INL and DNL against the input."""
    levels, held_v = held_curve(parameters)
    edges = code_edges_mv(parameters, levels, held_v)
    known = np.flatnonzero(np.isfinite(edges))
    if len(known) < 3:
        raise ValueError("fewer than three code edges lie within the input range")
    first, last = known[0], known[-1]

    # Endpoint line through the first and last edges reached, in codes per mV
    slope = (last - first) / (edges[last] - edges[first])
    ideal = edges[first] + (np.arange(len(edges)) - first) / slope
    inl = (edges - ideal) * slope
    widths = np.diff(edges) * slope
    dnl = widths - 1

    codes = [zardi_model.code(value, parameters)
             for value in zardi_model.window_held(parameters, list(zardi_model.LEVELS))]
    figures = {
        "gain_codes_per_mv": slope,
        "first_edge_mv": edges[0],
        "edge_192_mv": edges[191],
        "last_edge_mv": edges[254],
        "inl_lsb": float(np.nanmax(np.abs(inl))),
        "dnl_lsb": float(np.nanmax(np.abs(dnl))),
        "edges_in_range": len(known),
    }
    figures.update({f"code_lvl{level}": value for level, value in zip(zardi_model.LEVELS, codes)})
    return figures, edges


def write_edges(edges, path):
    lines = ["code edge_mv"]
    lines += [f"{k} {value:.5f}" for k, value in enumerate(edges, 1)]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
