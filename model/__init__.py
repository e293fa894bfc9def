"""Loop-gain model of the rivdiv divider."""
