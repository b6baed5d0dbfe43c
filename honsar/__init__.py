"""Honsar measurement and production code"""
