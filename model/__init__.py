"""Behavioural model of the rajpipe first stage."""
