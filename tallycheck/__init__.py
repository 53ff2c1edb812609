"""tallycheck: SKY130 cells for a Berger-coded delay-insensitive link."""
