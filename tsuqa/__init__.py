"""tsuqa benches' own measurement and run scripts."""
