"""Measurement code of partrim: raw-file reader (raw), figures (figures), bench post-processing
(post: python3 -m measure.post BENCH)."""
