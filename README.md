# heiboost
