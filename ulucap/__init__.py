"""Ulucap: sizes, lays out and extracts a switched-capacitor leaky integrate-and-fire neuron."""

__version__ = "0.1.0"
