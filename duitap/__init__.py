"""duitap power amplifier"""
