"""petring's loop model: parameters (params), the edge-by-edge loop (loop), its runs (step), the
small-signal loop after trim (linear) and the plant of the logic's bench (plant). See README.md."""
