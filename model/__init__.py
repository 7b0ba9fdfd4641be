"""Loop model"""
