"""Own checks that stand in where sign-off's tools cannot judge a cell."""
