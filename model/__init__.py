"""BUGLE behavioural model: transitions of the SAR converter from block runs of one corner and sample."""
