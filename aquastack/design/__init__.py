"""Sizing of the class-E stage, its windings and the coupled inductors."""
