"""Technology LEF, platform files, the routed block's checks and its timing report."""
