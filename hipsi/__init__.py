"""hipsi: decoding of the conversion count and the figures of the transistor benches."""
