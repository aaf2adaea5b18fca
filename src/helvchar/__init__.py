"""helvchar: sky130 standard-cell characterisation at new supply corners."""

__version__ = "0.1.0"
