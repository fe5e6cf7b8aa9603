"""Measurement and noise-estimate scripts"""
