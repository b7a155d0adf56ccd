"""Trim report of a bench whose figure the deck prints."""

from report import trim_report

# Print the chosen codes' peaks
trim_report()
