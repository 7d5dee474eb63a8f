"""Clezta measurement and model code"""
