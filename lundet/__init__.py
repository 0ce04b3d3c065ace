"""lundet: RF power-detector channel, design scripts."""
