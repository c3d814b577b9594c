"""tsuqa phase-domain model."""
