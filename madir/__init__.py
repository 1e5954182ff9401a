"""MADIR receiver lane: block characterisation, bit-by-bit model and lane bench."""
