"""Clezta channel model"""
