"""hipsi: bridge-to-digital front end, its figures and its behavioural model."""
