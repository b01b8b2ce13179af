"""Characteriser of the lullgate cells"""
