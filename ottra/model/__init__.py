"""OTTRA statistical lane model"""
